// kt_ctrl: conversion control of kavel-therm.
//
// Counts rising edges of the ring oscillator output OSC (100 to 500 kHz) over a window of
// WINDOW cycles of the 32.768 kHz clock CLK32K. WINDOW is 256 in the product (7.8125 ms) and
// 8 in transistor runs (244.14 us).
//
// Timing, with e1 the first CLK32K rising edge after a START rising edge:
//   - START rising edge: COUNT and DONE clear at once (asynchronously, no clock or OSC edge
//     needed), the gate goes low, and a request is raised.
//   - e1, e2: the request crosses into the CLK32K domain through two flops; the gate stays low.
//   - e3: the window opens (gate high); the request flop is cleared during (e2, e3).
//   - e3 + WINDOW: the window closes (gate high for exactly WINDOW CLK32K cycles).
//   - e3 + WINDOW + 2: DONE rises; DONE and COUNT then hold until the next START.
//   COUNT = min(4095, number of OSC rising edges in (t(e3), t(e3 + WINDOW)]): the gate reaches the
//   OSC domain through two flops, so opening and closing are both seen two OSC edges late and
//   the two delays cancel.
//   A START edge that comes before the window of an earlier request has opened (before e3 of that
//   request) merges with it: the window still opens after it, with COUNT at 0. A START edge after
//   the window opened restarts the conversion. START's level is ignored; only its rising edge acts.
//   RST_N low resets everything (COUNT 0, DONE 0, idle); START edges are ignored while it is low.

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

  localparam logic [7:0] WLAST = 8'(WINDOW - 1);   // window counter value in the last cycle

  // ---------------------------------------------------------------- START capture
  // req rises on any START rising edge (a 100 ns pulse between CLK32K edges is enough) and is
  // cleared by ack, a one-cycle pulse made from the synchronised request, so the next START edge
  // is caught again from e3 on.
  logic req, ack;
  logic req_rst_n;
  assign req_rst_n = RST_N & ~ack;

  always_ff @(posedge START or negedge req_rst_n)
    if (!req_rst_n) req <= 1'b0;
    else            req <= 1'b1;

  // clr_n clears the conversion state while a request is pending: COUNT, DONE, the gate, the
  // window counter and the OSC-domain gate synchroniser, all without needing any clock edge.
  logic clr_n;
  assign clr_n = RST_N & ~req;

  // ---------------------------------------------------------------- CLK32K domain
  // req_s1, req_s2: two-flop synchroniser of req; req_s3: its delayed copy for edge detection.
  logic req_s1, req_s2, req_s3;

  always_ff @(posedge CLK32K or negedge RST_N)
    if (!RST_N) {req_s3, req_s2, req_s1} <= 3'b000;
    else        {req_s3, req_s2, req_s1} <= {req_s2, req_s1, req};

  // go: first cycle in which the request is seen (e2 to e3). ack is the same term; it is
  // hazard-free (req_s2 and req_s3 never change in opposite directions at one edge).
  // stuck: req = 1 with req_s1..3 all 1 is never reached from reset (req_s1 is always 0 in the
  // cycle after go), but would hold forever from an unreset power-up; stuck clears it. It is a
  // flop, constant 0 in operation, so it adds no hazard to ack.
  logic go, stuck;
  assign go  = req_s2 & ~req_s3;
  assign ack = go | stuck;

  always_ff @(posedge CLK32K or negedge RST_N)
    if (!RST_N) stuck <= 1'b0;
    else        stuck <= req_s1 & req_s2 & req_s3;

  logic       gate;                      // window gate, high for WINDOW cycles
  logic [7:0] wcnt;                      // 8-bit window counter
  logic       tail1, tail2;              // window end delayed one and two cycles
  logic       done_q;

  always_ff @(posedge CLK32K or negedge clr_n)
    if (!clr_n) begin
      gate   <= 1'b0;
      wcnt   <= 8'd0;
      tail1  <= 1'b0;
      tail2  <= 1'b0;
      done_q <= 1'b0;
    end else begin
      tail1 <= gate && (wcnt == WLAST);  // set at the edge that closes the window
      tail2 <= tail1;
      if (tail2) done_q <= 1'b1;         // two cycles after the window closes; holds
      if (go) begin
        gate <= 1'b1;                    // e3: the window opens
        wcnt <= 8'd0;
      end else if (gate) begin
        wcnt <= wcnt + 8'd1;
        if (wcnt == WLAST) gate <= 1'b0; // e3 + WINDOW: the window closes
      end
    end

  // ---------------------------------------------------------------- OSC domain
  // The gate crosses through gate_s1, gate_s2, so both window ends are seen two OSC edges late.
  // These flops and the ring counter are cleared by clr_n: a dead ring reads 0, never a stale
  // count. clr_n is released with gate low, so their D inputs equal their reset values then and
  // the asynchronous release cannot upset them.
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

  // WINDOW must fit the 8-bit window counter.
  if (WINDOW < 1 || WINDOW > 256) begin : g_bad_window
    $error("kt_ctrl: WINDOW must be 1 to 256");
  end

endmodule
