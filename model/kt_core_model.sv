// kt_core_model: timed model of the kavel-therm analog core

`timescale 1ns / 1fs

module kt_core_model (
    input  real  temp_c,
    input  real  vdd_v,
    output logic OSC,
    output real  iu_a,
    output real  iu_rail_a,
    output real  iload_a,
    output real  vreg_v,
    output real  freq_hz
);

  `include "kt_model_params.svh"

  localparam real KB_Q     = 8.617333262e-5;
  localparam real T_REF    = 303.15;
  localparam real VDD_REF  = 1.8;
  localparam real IU_REF   = 20e-9;
  localparam real VREG_REF = 0.95;
  localparam real LOAD_REF = 80e-9;
  localparam int  STEPS    = 50;

  function automatic real scaled(input real t);
    return (t - 30.0) / 50.0;
  endfunction

  function automatic real thermal_voltage(input real t);
    return KB_Q * (t + 273.15);
  endfunction

  // PTAT source
  function automatic real ptat_current(input real t, input real v, input real i30, input real m,
                                       input real c, input real kv);
    real x;
    x = $ln((t + 273.15) / T_REF);
    return i30 * $exp(m * x + c * x * x + kv * (v - VDD_REF));
  endfunction

  // Rail follower with its load
  function automatic real rail_voltage(input real t, input real v, input real load);
    real s, x, v0, n;
    s  = scaled(t);
    x  = $ln(load / LOAD_REF);
    v0 = RAIL_V0 + RAIL_V1 * s + RAIL_V2 * s * s + RAIL_KV * (v - VDD_REF);
    n  = RAIL_N0 + RAIL_N1 * s + RAIL_N2 * x;
    return v0 - n * thermal_voltage(t) * x;
  endfunction

  // Starved ring
  function automatic real ring_freq(input real t, input real iu, input real vreg);
    real s, a, alpha, beta;
    s     = scaled(t);
    a     = RING_A0 + s * (RING_A1 + s * (RING_A2 + s * RING_A3));
    alpha = RING_ALPHA0 + RING_ALPHA1 * s;
    beta  = RING_BETA0 + RING_BETA1 * s;
    return $exp(a + alpha * $ln(iu / IU_REF) + beta * (vreg - VREG_REF));
  endfunction

  // Ring load on VREG: the charge it draws each period
  function automatic real ring_load(input real t, input real f, input real iu, input real vreg);
    real s, charge;
    s      = scaled(t);
    charge = $exp(LOAD_Q0 + s * (LOAD_Q1 + s * LOAD_Q2) + (LOAD_QI0 + LOAD_QI1 * s) * $ln(iu / IU_REF)
                  + (LOAD_QV0 + LOAD_QV1 * s) * (vreg - VREG_REF));
    return f * charge;
  endfunction

  // Solve the f, I_load, VREG fixed point
  task automatic find_operating_point;
    real vreg, update, f, load;
    bit  settled;
    iu_a      = ptat_current(temp_c, vdd_v, IU_RING_I30, IU_RING_M, IU_RING_C, IU_RING_KV);
    iu_rail_a = ptat_current(temp_c, vdd_v, IU_RAIL_I30, IU_RAIL_M, IU_RAIL_C, IU_RAIL_KV);
    vreg      = VREG_REF;
    settled   = 0;
    for (int k = 0; k < STEPS && !settled; k++) begin
      f    = ring_freq(temp_c, iu_a, vreg);
      load = ring_load(temp_c, f, iu_a, vreg);
      update = rail_voltage(temp_c, vdd_v, load);
      settled = (update - vreg < 1e-9) && (vreg - update < 1e-9);
      vreg = update;
    end
    if (!settled) $error("kt_core_model: VREG does not settle at %0.2f degC, %0.3f V", temp_c, vdd_v);
    vreg_v  = vreg;
    freq_hz = ring_freq(temp_c, iu_a, vreg);
    iload_a = ring_load(temp_c, freq_hz, iu_a, vreg);
  endtask

  always @(temp_c or vdd_v) find_operating_point();

  // Drive OSC: each half period takes the frequency of the moment it starts
  initial begin
    OSC = 1'b0;
    find_operating_point();
    forever begin
      if (!(freq_hz > 0.0)) $fatal(1, "kt_core_model: no ring frequency at %0.2f degC", temp_c);
      #(0.5e9 / freq_hz) OSC = ~OSC;
    end
  end

endmodule
