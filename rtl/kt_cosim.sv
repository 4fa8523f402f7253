// kt_cosim: kt_ctrl wrapped for ngspice's d_cosim with Verilator.
//
// vlnggen reorders the ports of the top module, so the wrapper has one input and one output
// vector. d_cosim lists each vector's bits most significant first:
//   input  [ RST_N START CLK32K OSC ]              = in[3] in[2] in[1] in[0]
//   output [ DONE COUNT11 COUNT10 ... COUNT0 ]     = out[12] out[11] ... out[0]
// WINDOW is 8 here, the transistor-run window (244.14 us).

module kt_cosim #(
    parameter int WINDOW = 8
) (
    input  logic [3:0]  in,
    output logic [12:0] out
);

  kt_ctrl #(.WINDOW(WINDOW)) u_ctrl (
      .CLK32K(in[1]),
      .RST_N (in[3]),
      .START (in[2]),
      .OSC   (in[0]),
      .COUNT (out[11:0]),
      .DONE  (out[12])
  );

endmodule
