`timescale 1ns / 1ps

module ldo_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] t,
  output logic       cmp_en,
  output logic       ready
);

  // reset synchroniser
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sync <= 2'b00;
    else
      sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // search state
  logic       waiting;
  logic [2:0] count;
  logic [4:0] trial;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      waiting <= 1'b1;
      count   <= 3'd0;
      trial   <= 5'b10000;
      t       <= 5'b10000;
      cmp_en  <= 1'b0;
      ready   <= 1'b0;
    end else if (waiting) begin
      count <= count + 3'd1;
      if (count == 3'd7)
        waiting <= 1'b0;
    end else if (!ready) begin
      case (count)
        3'd0: count <= 3'd1;

        3'd1: begin
          count  <= 3'd2;
          cmp_en <= 1'b1;
        end

        default: begin
          count  <= 3'd0;
          cmp_en <= 1'b0;
          trial  <= trial >> 1;
          t      <= (cmp ? t & ~trial : t) | (trial >> 1);
          ready  <= trial[0];
        end
      endcase
    end

endmodule
