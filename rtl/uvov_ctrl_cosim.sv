// -----------------------------------------------------------------------------
// uvov_ctrl_cosim.sv  uvov_ctrl with vector ports for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen reorders scalar ports, so every signal travels in one vector each
// way. d_cosim lists vector bits MSB first on the instance line.
module uvov_ctrl_cosim (
  input  logic [3:0] din,
  output logic [9:0] dout
);

  uvov_ctrl ctrl (
    .clk       (din[0]),
    .en        (din[1]),
    .det       (din[2]),
    .search_ok (din[3]),
    .trim      (dout[6:0]),
    .cal       (dout[7]),
    .hold      (dout[8]),
    .ready     (dout[9])
  );

endmodule
