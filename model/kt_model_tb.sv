// kt_model_tb: conversions of kt_ctrl on the timed core model

`timescale 1ns / 1fs

module kt_model_tb;

  localparam real T32    = 1.0e9 / 32768.0;   // CLK32K period, ns
  localparam int  WINDOW = 256;

  // RST_N starts high and falls at 1 ns, so the flops see a reset edge
  logic        CLK32K = 1'b0, RST_N = 1'b1, START = 1'b0;
  logic        OSC, DONE;
  logic [11:0] COUNT;
  real         temp_c = 30.0, vdd_v = 1.8;
  real         iu_a, iu_rail_a, iload_a, vreg_v, freq_hz;

  kt_core_model core (
      .temp_c(temp_c), .vdd_v(vdd_v), .OSC(OSC), .iu_a(iu_a), .iu_rail_a(iu_rail_a),
      .iload_a(iload_a), .vreg_v(vreg_v), .freq_hz(freq_hz));

  kt_ctrl #(.WINDOW(WINDOW)) ctrl (
      .CLK32K(CLK32K), .RST_N(RST_N), .START(START), .OSC(OSC), .COUNT(COUNT), .DONE(DONE));

  // Free-running CLK32K from 1 us
  int clk_edges = 0;
  initial begin
    #(1000.0);
    forever begin
      clk_edges = clk_edges + 1;
      CLK32K = 1'b1;
      #(T32 / 2.0) CLK32K = 1'b0;
      #(T32 / 2.0);
    end
  end

  // Own count of OSC rising edges in (t(e3), t(e3 + WINDOW)]
  int      open_edge = -1;
  int      edges = 0;
  realtime first_edge, last_edge;
  always @(posedge OSC)
    if (open_edge >= 0 && clk_edges >= open_edge && clk_edges < open_edge + WINDOW) begin
      if (edges == 0) first_edge = $realtime;
      last_edge = $realtime;
      edges = edges + 1;
    end

  int      failures = 0;
  int      conversions = 0;
  int      file, status;
  string   path;
  real     next_temp, next_vdd, osc_hz, expected;

  initial begin
    #(1.0) RST_N = 1'b0;
    #(2000.0) RST_N = 1'b1;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "kt_model_tb: no +points=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "kt_model_tb: cannot open %s", path);

    // Run one conversion a line of the file (temperature in degC, VDD in V)
    forever begin
      status = $fscanf(file, "%f %f\n", next_temp, next_vdd);
      if (status != 2) break;
      temp_c = next_temp;
      vdd_v  = next_vdd;

      // Pulse START for 100 ns between CLK32K edges
      @(negedge CLK32K);
      #(1000.0);
      edges = 0;
      open_edge = clk_edges + 3;
      START = 1'b1;
      #(100.0) START = 1'b0;
      @(posedge DONE);
      if (clk_edges != open_edge + WINDOW + 2) begin
        $display("FAIL DONE rose at CLK32K edge %0d, not %0d", clk_edges, open_edge + WINDOW + 2);
        failures = failures + 1;
      end
      if (COUNT != edges) begin
        $display("FAIL COUNT %0d against %0d OSC edges in the window", COUNT, edges);
        failures = failures + 1;
      end
      expected = freq_hz * WINDOW / 32768.0;
      if (COUNT > expected + 1.0 || COUNT < expected - 1.0) begin
        $display("FAIL COUNT %0d against f x window %0.3f", COUNT, expected);
        failures = failures + 1;
      end
      osc_hz = edges > 1 ? (edges - 1) / ((last_edge - first_edge) * 1e-9) : 0.0;
      $display("conversion temp_c=%0.4f vdd_v=%0.4f count=%0d freq_hz=%0.6f osc_hz=%0.6f vreg_v=%0.9f iu_a=%0.9e iu_rail_a=%0.9e iload_a=%0.9e",
               temp_c, vdd_v, COUNT, freq_hz, osc_hz, vreg_v, iu_a, iu_rail_a, iload_a);
      conversions = conversions + 1;
      open_edge = -1;
    end
    if (!$feof(file)) begin
      $display("FAIL unread line in %s after %0d conversions", path, conversions);
      failures = failures + 1;
    end
    $fclose(file);
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
