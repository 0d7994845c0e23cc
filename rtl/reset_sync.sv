// Reset synchroniser
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic reset_n
);

  logic rs1, rs2;

  // Assert at once, release two edges later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rs1 <= 1'b0;
      rs2 <= 1'b0;
    end else begin
      rs1 <= 1'b1;
      rs2 <= rs1;
    end
  end

  assign reset_n = rs2;

endmodule
