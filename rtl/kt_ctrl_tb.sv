// kt_ctrl RTL testbench

`timescale 1ns / 1ps

module kt_ctrl_tb;

  localparam real T32    = 1.0e9 / 32768.0;   // CLK32K period, ns
  localparam int  MAXCLK = 16384;             // bound of the run, CLK32K cycles

  // RST_N starts high and falls at 1 ns: an event-driven simulator resets a flop only on an
  // edge of its reset, and the START-clocked capture flop sees no clock edge during reset.
  logic        CLK32K = 1'b0, RST_N = 1'b1, START = 1'b0, OSC = 1'b0;
  logic [11:0] count8, count256;
  logic        done8, done256;

  kt_ctrl #(.WINDOW(8)) dut8 (
      .CLK32K(CLK32K), .RST_N(RST_N), .START(START), .OSC(OSC), .COUNT(count8), .DONE(done8));
  kt_ctrl #(.WINDOW(256)) dut256 (
      .CLK32K(CLK32K), .RST_N(RST_N), .START(START), .OSC(OSC), .COUNT(count256), .DONE(done256));

  int failures = 0;
  int checks   = 0;

  // ------------------------------------------------------------------ edge bookkeeping
  int      nclk = 0;                    // CLK32K rising edges so far
  int      nosc = 0;                    // OSC rising edges so far
  int      osc_at_clk[0:MAXCLK];        // OSC rising edges before CLK32K edge n
  realtime t_clk = -1.0, t_osc = -2.0;  // time of the last edge of each
  int      coincide = 0;

  // CLK32K: free running; the edge is counted before it is driven.
  initial begin
    #(1000.0);
    forever begin
      nclk = nclk + 1;
      if (nclk > MAXCLK) begin
        $display("FAIL run exceeded %0d CLK32K cycles", MAXCLK);
        failures = failures + 1;
        $display("failures = %0d", failures);
        $finish(0);
      end
      osc_at_clk[nclk] = nosc;
      t_clk = $realtime;
      if (t_clk == t_osc) coincide = coincide + 1;
      CLK32K = 1'b1;
      #(T32 / 2.0) CLK32K = 1'b0;
      #(T32 / 2.0);
    end
  end

  // OSC source: period osc_per (ns) while osc_run, else held at osc_idle. Every OSC edge of
  // the bench comes from this block, and every rising edge is counted, however it is made.
  real osc_per  = 5000.0;
  bit  osc_run  = 1'b0;
  bit  osc_idle = 1'b0;

  initial begin
    #(777.777);
    forever begin
      if (osc_run) begin
        OSC = 1'b1;
        #(osc_per / 2.0) OSC = 1'b0;
        #(osc_per / 2.0);
      end else begin
        OSC = osc_idle;
        #(97.0);
      end
    end
  end

  always @(posedge OSC) begin
    nosc  = nosc + 1;
    t_osc = $realtime;
    if (t_osc == t_clk) coincide = coincide + 1;
  end

  // ------------------------------------------------------------------ DONE monitors
  int          d8_at = -1, d256_at = -1;      // CLK32K edge of the first DONE rise
  int          d8_rises = 0, d256_rises = 0;  // DONE rises since the last START
  logic [11:0] c8_done, c256_done;            // COUNT when DONE rose

  always @(posedge done8) begin
    d8_rises = d8_rises + 1;
    if (d8_at < 0) d8_at = nclk;
    c8_done = count8;
  end
  always @(posedge done256) begin
    d256_rises = d256_rises + 1;
    if (d256_at < 0) d256_at = nclk;
    c256_done = count256;
  end

  // ------------------------------------------------------------------ unknown outputs
  // Sample both instances' COUNT and DONE from the power-up reset on, 1 ps after every CLK32K
  // and OSC edge and every XSTEP ns. Each sample with an X or Z bit is a failure.
  localparam real XSTEP = 20.0;
  bit powered  = 1'b0;
  int samples  = 0;
  int unknowns = 0;

  task automatic sample_outputs();
    samples = samples + 1;
    if ((^{count8, done8, count256, done256}) === 1'bx) begin
      unknowns = unknowns + 1;
      failures = failures + 1;
      if (unknowns <= 5)
        $display("  FAIL unknown output at %0.3f ns: W8 COUNT %b DONE %b, W256 COUNT %b DONE %b",
                 $realtime, count8, done8, count256, done256);
    end
  endtask

  always @(CLK32K or OSC)
    if (powered) #(0.001) sample_outputs();

  initial begin
    wait (powered);
    forever #(XSTEP) sample_outputs();
  end

  // ------------------------------------------------------------------ clear releases
  kt_ctrl_release_check #(.WINDOW(8)) release8 (
      .enable(powered), .CLK32K(CLK32K), .OSC(OSC), .START(START), .RST_N(RST_N),
      .req_rst_n(dut8.req_rst_n), .clr_n(dut8.clr_n), .go(dut8.go), .req(dut8.req),
      .req_s1(dut8.req_s1), .req_s2(dut8.req_s2), .req_s3(dut8.req_s3), .stuck(dut8.stuck),
      .gate(dut8.gate), .wcnt(dut8.wcnt), .tail1(dut8.tail1), .tail2(dut8.tail2),
      .done_q(dut8.done_q), .gate_s1(dut8.gate_s1), .gate_s2(dut8.gate_s2), .ring(dut8.ring));
  kt_ctrl_release_check #(.WINDOW(256)) release256 (
      .enable(powered), .CLK32K(CLK32K), .OSC(OSC), .START(START), .RST_N(RST_N),
      .req_rst_n(dut256.req_rst_n), .clr_n(dut256.clr_n), .go(dut256.go), .req(dut256.req),
      .req_s1(dut256.req_s1), .req_s2(dut256.req_s2), .req_s3(dut256.req_s3),
      .stuck(dut256.stuck), .gate(dut256.gate), .wcnt(dut256.wcnt), .tail1(dut256.tail1),
      .tail2(dut256.tail2), .done_q(dut256.done_q), .gate_s1(dut256.gate_s1),
      .gate_s2(dut256.gate_s2), .ring(dut256.ring));

  // ------------------------------------------------------------------ model
  // Every expected value comes from the edges this bench makes:
  //   e_s = the third CLK32K rising edge after a START rising edge (the window opens there);
  //         a START edge before e_s of a pending request merges with it (e_s is kept);
  //   COUNT = min(4095, OSC rising edges in (t(e_s), t(e_s + WINDOW)]);
  //   DONE rises at edge e_s + WINDOW + 2, exactly once, and holds with COUNT until the next
  //   START; START and RST_N clear COUNT and DONE at once, without any clock or OSC edge.
  // No OSC edge may fall on a CLK32K edge (the bench counts such a coincidence as a failure).
  int es = -1;                          // edge at which the pending or running window opened

  function automatic int expect_count(int w);
    int n;
    n = osc_at_clk[es + w] - osc_at_clk[es];
    return (n > 4095) ? 4095 : n;
  endfunction

  // ------------------------------------------------------------------ helpers
  task automatic check(input string what, input bit ok);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("  FAIL %s", what);
    end
  endtask

  // Wait until CLK32K edge n has passed, then dt ns more.
  task automatic wait_edge(input int n, input real dt);
    while (nclk < n) @(posedge CLK32K);
    #(dt);
  endtask

  // Wait for the next CLK32K rising edge, then dt ns.
  task automatic after_edge(input real dt);
    @(posedge CLK32K);
    #(dt);
  endtask

  // START rising edge: update the model, re-arm the monitors, check the asynchronous clear
  // 5 ns later (no CLK32K edge lies within 5 ns in this bench).
  task automatic start_rise(input string name);
    if (!(es > nclk)) es = nclk + 3;    // merge with a request whose window has not opened
    d8_at = -1; d256_at = -1; d8_rises = 0; d256_rises = 0;
    START = 1'b1;
    #(5.0);
    check({name, ": COUNT and DONE cleared at the START edge"},
          count8 == 0 && count256 == 0 && !done8 && !done256);
  endtask

  task automatic start_pulse(input string name, input real width);
    start_rise(name);
    #(width - 5.0) START = 1'b0;
  endtask

  // Check one instance after its DONE edge (called 1 us after edge es + 256 + 2, so both have
  // finished). The WINDOW 8 instance has then held DONE and COUNT for 248 cycles.
  task automatic check_conv(input string name);
    int x8, x256;
    string s;
    x8   = expect_count(8);
    x256 = expect_count(256);
    check({name, ": W8 DONE at e_s+10, once"}, d8_at == es + 10 && d8_rises == 1);
    check({name, ": W8 COUNT"}, count8 == 12'(x8) && done8);
    check({name, ": W8 COUNT held since DONE"}, c8_done == count8);
    check({name, ": W256 DONE at e_s+258, once"}, d256_at == es + 258 && d256_rises == 1);
    check({name, ": W256 COUNT"}, count256 == 12'(x256) && done256);
    s = $sformatf("%-34s W8 count %4d (exp %4d, DONE at e_s+%0d)  W256 count %4d (exp %4d, DONE at e_s+%0d)",
                  name, count8, x8, d8_at - es, count256, x256, d256_at - es);
    $display("%s", s);
  endtask

  task automatic run_conv(input string name, input real period);
    osc_per = period;
    osc_run = 1'b1;
    after_edge(12000.0);
    start_pulse(name, 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv(name);
  endtask

  // Run one conversion at khz and check COUNT against f x window within one count as well.
  task automatic run_rate(input real khz);
    string name;
    real   x8, x256;
    name = $sformatf("rate %0.0f kHz", khz);
    run_conv(name, 1.0e6 / khz);
    x8   = 1.0e6 / osc_per * 8.0 / 32.768;
    x256 = 1.0e6 / osc_per * 256.0 / 32.768;
    check({name, ": W8 COUNT within 1 of f x window"}, count8 >= x8 - 1.0 && count8 <= x8 + 1.0);
    check({name, ": W256 COUNT within 1 of f x window"},
          count256 >= x256 - 1.0 && count256 <= x256 + 1.0);
    $display("%-34s f x window: W8 %0.2f, W256 %0.2f", name, x8, x256);
  endtask

  // ------------------------------------------------------------------ cases
  initial begin
    int f0;
    logic [11:0] c8, c256;

    // Reset, OSC running: nothing happens without START.
    #(1.0) RST_N = 1'b0;
    powered = 1'b1;
    osc_per = 5000.0;
    osc_run = 1'b1;
    wait_edge(3, 3000.0);
    RST_N = 1'b1;
    wait_edge(40, 100.0);
    check("idle after reset: COUNT 0, DONE 0", count8 == 0 && count256 == 0 && !done8 && !done256);
    $display("%-34s COUNT 0 and DONE 0 for 37 cycles with OSC running", "idle after reset");

    // Normal counts at four OSC periods, 100 ns START pulses mid-cycle.
    run_conv("normal 2.0 us", 2000.0);
    run_conv("normal 3.3 us", 3300.0);
    run_conv("normal 5.0 us", 5000.0);
    run_conv("normal 9.7 us", 9700.0);

    // COUNT against f x window over the ring's range, 170 to 500 kHz.
    run_rate(170.0);
    run_rate(173.0);
    run_rate(250.0);
    run_rate(326.0);
    run_rate(400.0);
    run_rate(500.0);

    // Dead ring (R10): after a count, OSC stops high; DONE and COUNT hold; START clears
    // COUNT with no OSC edge; the conversion reads 0 and DONE rises.
    f0 = failures;
    c8 = count8; c256 = count256;
    osc_idle = 1'b1;
    osc_run  = 1'b0;
    wait_edge(nclk + 20, 5000.0);
    check("dead ring: DONE and COUNT hold with OSC dead",
          done8 && done256 && count8 == c8 && count256 == c256 && c8 != 0);
    start_pulse("dead ring (held high)", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("dead ring (held high)");
    check("dead ring: reads 0", count8 == 0 && count256 == 0);
    osc_idle = 1'b0;
    after_edge(12000.0);
    start_pulse("dead ring (held low)", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("dead ring (held low)");
    check("dead ring: reads 0", count8 == 0 && count256 == 0);

    // 600 kHz over 256 cycles: 4687 edges, saturates at 4095.
    run_conv("600 kHz (W256 saturates)", 1.0e6 / 600.0);
    check("600 kHz: W256 reads 4095", count256 == 12'd4095);

    // START case (a): a 100 ns pulse placed 50 ns before a CLK32K edge, after a finished
    // conversion (DONE high, COUNT non-zero): it clears both at once and a full count follows.
    osc_per = 3300.0;
    osc_run = 1'b1;
    after_edge(T32 - 150.0);
    check("(a) DONE high and COUNT non-zero before the pulse", done8 && done256 && count8 != 0);
    start_pulse("(a) 100 ns START before an edge", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("(a) 100 ns START before an edge");

    // START case (b): START held high until DONE.
    after_edge(20000.0);
    start_rise("(b) START held until DONE");
    wait_edge(es + 258, 1000.0);
    check_conv("(b) START held until DONE");
    START = 1'b0;
    #(2000.0);
    check("(b) START falling after DONE changes nothing", done8 && done256 && c256_done == count256);

    // START's later level is ignored: it falls mid-window.
    after_edge(7000.0);
    start_rise("START falls mid-window");
    wait_edge(es + 4, 9000.0);
    START = 1'b0;
    wait_edge(es + 258, 1000.0);
    check_conv("START falls mid-window");

    // START case (c): START again mid-window of the WINDOW 8 instance (cycle 4 of 8).
    osc_per = 2000.0;
    after_edge(5000.0);
    start_pulse("(c) restart mid-window", 100.0);
    wait_edge(es + 4, 10000.0);
    check("(c) no DONE before the restart", !done8 && !done256);
    start_pulse("(c) restart mid-window", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("(c) restart mid-window");

    // START again mid-conversion of the WINDOW 256 instance (cycle 128 of 256): fresh full
    // count, no DONE on the short window.
    osc_per = 9700.0;
    after_edge(15000.0);
    start_pulse("restart mid-conversion W256", 100.0);
    wait_edge(es + 128, 20000.0);
    check("restart W256: W8 done, W256 not", done8 && !done256);
    start_pulse("restart mid-conversion W256", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("restart mid-conversion W256");

    // Merged START edges: a second edge before the window of the first has opened.
    osc_per = 5000.0;
    after_edge(3000.0);
    start_pulse("merge: 2nd START before e2", 100.0);
    after_edge(20000.0);                // between e1 and e2 of the first
    start_pulse("merge: 2nd START before e2", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("merge: 2nd START before e2");
    after_edge(3000.0);
    start_pulse("merge: 2nd START in (e2,e3)", 100.0);
    after_edge(0.0);
    after_edge(20000.0);                // between e2 and e3 of the first
    start_pulse("merge: 2nd START in (e2,e3)", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("merge: 2nd START in (e2,e3)");
    // A START edge just after e3 restarts.
    after_edge(3000.0);
    start_pulse("restart just after e3", 100.0);
    wait_edge(es, 200.0);
    start_pulse("restart just after e3", 100.0);
    wait_edge(es + 258, 1000.0);
    check_conv("restart just after e3");

    // Reset mid-conversion: everything clears at once and stays idle; then a normal START.
    osc_per = 3300.0;
    after_edge(9000.0);
    start_pulse("reset mid-conversion", 100.0);
    wait_edge(es + 4, 11000.0);
    RST_N = 1'b0;
    #(5.0);
    check("reset mid-conversion: COUNT and DONE cleared at once",
          count8 == 0 && count256 == 0 && !done8 && !done256);
    #(1000.0) RST_N = 1'b1;
    es = -1;
    wait_edge(nclk + 270, 100.0);
    check("reset mid-conversion: stays idle (no DONE, COUNT 0)",
          count8 == 0 && count256 == 0 && !done8 && !done256 && d8_rises == 0 && d256_rises == 0);
    $display("%-34s cleared at once, idle for 270 cycles with OSC running", "reset mid-conversion");
    run_conv("after reset", 3300.0);

    check("no OSC edge fell on a CLK32K edge", coincide == 0);
    $display("%-34s %0d of %0d samples", "unknown COUNT or DONE", unknowns, samples);
    release8.summary("clear releases W8");
    release256.summary("clear releases W256");
    failures = failures + release8.failures + release256.failures;
    $display("%0d checks over %0d CLK32K cycles", checks, nclk);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

// Clear release checker

// Checks that each flop's D is at its reset value (0) when its clear releases. A release that
// falls in the same time step as a clock edge was launched by that edge, so D is taken as it was
// just before the edge. The req flop's D is tied high, so for it the checker only makes sure
// that no START edge comes in the same time step as its release.
module kt_ctrl_release_check #(
    parameter int WINDOW = 8
) (
    input logic        enable,
    input logic        CLK32K,
    input logic        OSC,
    input logic        START,
    input logic        RST_N,
    input logic        req_rst_n,
    input logic        clr_n,
    input logic        go,
    input logic        req,
    input logic        req_s1,
    input logic        req_s2,
    input logic        req_s3,
    input logic        stuck,
    input logic        gate,
    input logic [7:0]  wcnt,
    input logic        tail1,
    input logic        tail2,
    input logic        done_q,
    input logic        gate_s1,
    input logic        gate_s2,
    input logic [11:0] ring
);

  localparam logic [7:0] WLAST = 8'(WINDOW - 1);

  int failures     = 0;
  int rst_releases = 0;
  int clr_releases = 0;
  int req_releases = 0;

  // Next state of each flop
  logic        last;
  logic [3:0]  d_rst;                   // stuck, req_s3, req_s2, req_s1 (cleared by RST_N)
  logic [11:0] d_clr;                   // done_q, tail2, tail1, gate, wcnt (cleared by clr_n)
  logic [13:0] d_osc;                   // ring, gate_s2, gate_s1 (cleared by clr_n)

  assign last  = gate && (wcnt == WLAST);
  assign d_rst = {req_s1 & req_s2 & req_s3, req_s2, req_s1, req};
  assign d_clr = {done_q | tail2, tail1, last, go | (gate & ~last),
                  go ? 8'd0 : (gate ? wcnt + 8'd1 : wcnt)};
  assign d_osc = {(gate_s2 && ring != 12'hFFF) ? ring + 12'd1 : ring, gate_s1, gate};

  // Keep D as it was before each clock edge
  realtime     t_clk = -1.0, t_osc = -1.0, t_start = -1.0;
  logic [3:0]  pre_rst;
  logic [11:0] pre_clr;
  logic [13:0] pre_osc;

  always @(posedge CLK32K) begin
    t_clk   = $realtime;
    pre_rst = d_rst;
    pre_clr = d_clr;
  end

  always @(posedge OSC) begin
    t_osc   = $realtime;
    pre_osc = d_osc;
  end

  always @(posedge START) t_start = $realtime;

  task automatic expect_zero(input string what, input logic [13:0] d);
    if (d !== 14'd0) begin
      failures = failures + 1;
      $display("  FAIL %s: D = %b at the release, %0.3f ns (W%0d)", what, d, $realtime, WINDOW);
    end
  endtask

  // Check every release
  always @(posedge RST_N)
    if (enable) begin
      rst_releases = rst_releases + 1;
      expect_zero("RST_N release, req_s1..3 and stuck", 14'(t_clk == $realtime ? pre_rst : d_rst));
    end

  always @(posedge clr_n)
    if (enable) begin
      clr_releases = clr_releases + 1;
      expect_zero("clr_n release, CLK32K flops", 14'(t_clk == $realtime ? pre_clr : d_clr));
      expect_zero("clr_n release, OSC flops", t_osc == $realtime ? pre_osc : d_osc);
    end

  always @(posedge req_rst_n)
    if (enable) begin
      req_releases = req_releases + 1;
      if (t_start == $realtime) begin
        failures = failures + 1;
        $display("  FAIL START edge on the release of req's clear at %0.3f ns (W%0d)",
                 $realtime, WINDOW);
      end
    end

  task automatic summary(input string name);
    $display("%-34s RST_N %0d, clr_n %0d, req %0d, %0d failed", name, rst_releases,
             clr_releases, req_releases, failures);
  endtask

endmodule
