// kt_ctrl: conversion control

module kt_ctrl #(
    parameter int WINDOW = 256          // CLK32K cycles a window; 1 to 256 (8-bit counter)
) (
    input  logic        CLK32K,
    input  logic        RST_N,
    input  logic        START,
    input  logic        OSC,
    output logic [11:0] COUNT,
    output logic        DONE
);

  localparam logic [7:0] WLAST = 8'(WINDOW - 1);

  // START capture
  // req is cleared by ack, a one-cycle pulse made from the synchronised request, so that the
  // next START edge is caught again from the window's opening edge on. Its D is tied high, so a
  // START edge within a few ns of the release of its clear (the window's opening edge, or RST_N
  // rising) can leave it metastable. The host must keep START edges out of those instants.
  logic req, ack;
  logic req_rst_n;
  assign req_rst_n = RST_N & ~ack;

  always_ff @(posedge START or negedge req_rst_n)
    if (!req_rst_n) req <= 1'b0;
    else            req <= 1'b1;

  // Clear the conversion state while a request is pending, without any clock edge, so that a
  // dead ring reads 0 and never a stale count.
  logic clr_n;
  assign clr_n = RST_N & ~req;

  // CLK32K domain
  // request synchroniser and edge detect
  logic req_s1, req_s2, req_s3;

  always_ff @(posedge CLK32K or negedge RST_N)
    if (!RST_N) {req_s3, req_s2, req_s1} <= 3'b000;
    else        {req_s3, req_s2, req_s1} <= {req_s2, req_s1, req};

  // ack is hazard-free, because req_s2 and req_s3 never change in opposite directions at one
  // edge. stuck clears a state that only an unreset power-up can reach (req and req_s1..3 all
  // high), and it is a flop held at 0 in operation, so it adds no hazard to ack.
  logic go, stuck;
  assign go  = req_s2 & ~req_s3;
  assign ack = go | stuck;

  always_ff @(posedge CLK32K or negedge RST_N)
    if (!RST_N) stuck <= 1'b0;
    else        stuck <= req_s1 & req_s2 & req_s3;

  // window gate and counter
  logic       gate;
  logic [7:0] wcnt;
  logic       tail1, tail2;
  logic       done_q;

  always_ff @(posedge CLK32K or negedge clr_n)
    if (!clr_n) begin
      gate   <= 1'b0;
      wcnt   <= 8'd0;
      tail1  <= 1'b0;
      tail2  <= 1'b0;
      done_q <= 1'b0;
    end else begin
      tail1 <= gate && (wcnt == WLAST);
      tail2 <= tail1;
      if (tail2) done_q <= 1'b1;
      if (go) begin
        gate <= 1'b1;
        wcnt <= 8'd0;
      end else if (gate) begin
        wcnt <= wcnt + 8'd1;
        if (wcnt == WLAST) gate <= 1'b0;
      end
    end

  // OSC domain
  // Both window ends cross through the same two flops, so their delays cancel. clr_n is released
  // with gate low, so every D here is at its reset value and the asynchronous release cannot
  // upset them.
  logic        gate_s1, gate_s2;
  logic [11:0] ring;

  always_ff @(posedge OSC or negedge clr_n)
    if (!clr_n) {gate_s2, gate_s1} <= 2'b00;
    else        {gate_s2, gate_s1} <= {gate_s1, gate};

  always_ff @(posedge OSC or negedge clr_n)
    if (!clr_n)                          ring <= 12'd0;
    else if (gate_s2 && ring != 12'hFFF) ring <= ring + 12'd1;   // saturates at 4095

  assign COUNT = ring;
  assign DONE  = done_q;

  // window length check
  if (WINDOW < 1 || WINDOW > 256) begin : g_bad_window
    $error("kt_ctrl: WINDOW must be 1 to 256");
  end

endmodule
