.subckt ldo_sensediv vout vsns vss
* units a b c d e f, drawn a-b-c-d-e-f mirrored about the array centre
* two units above vsns, four below, for 2/3 of vout
xr1 vout n1 vss rppd w=1u l=115u
xr2 n1 vsns vss rppd w=1u l=115u
xr3 vsns n3 vss rppd w=1u l=115u
xr4 n3 n4 vss rppd w=1u l=115u
xr5 n4 n5 vss rppd w=1u l=115u
xr6 n5 vss vss rppd w=1u l=115u

* end dummies
xrd1 vss vss vss rppd w=1u l=115u
xrd2 vss vss vss rppd w=1u l=115u

* kickback reservoir, 2 pF
xc1 vsns vss cap_cmim w=36.5u l=36.5u
.ends ldo_sensediv
