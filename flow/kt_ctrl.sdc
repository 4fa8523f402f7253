# kt_ctrl constraints

# Clocks
# OSC runs at 500 kHz at most. Its period is set to 1.6 us, 20% short of that, as margin.
# START is the clock of its own capture flop (req), whose D is tied high.
create_clock -name CLK32K -period 30517.578 [get_ports CLK32K]
create_clock -name OSC    -period 1600.0    [get_ports OSC]
create_clock -name START  -period 30517.578 [get_ports START]

# Clock relations
# The three clocks come from unrelated sources (crystal, ring oscillator, host). START and OSC
# share only clears, so they form asynchronous groups. The crossings with CLK32K are cut path by
# path below instead, because a clock group would also remove the synchroniser bounds.
set_clock_groups -asynchronous -group START -group OSC

# Synchronisers
# Bound each crossing into a first stage to a few gate delays. The bound keeps the wire short,
# so the first stage keeps nearly its whole period (30.5 us for req_s1, 1.6 us for gate_s1) to
# resolve, and gate reaches gate_s1 well inside one OSC period. A hold check between unrelated
# clocks means nothing, so it is removed.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks START] -to [get_pins {req_s1$*/D}]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks CLK32K] -to [get_pins {gate_s1$*/D}]
set_false_path -hold -from [get_clocks START] -to [get_pins {req_s1$*/D}]
set_false_path -hold -from [get_clocks CLK32K] -to [get_pins {gate_s1$*/D}]

# Clears across domains
# A START edge can only set req, which asserts clr_n, so no release of a clear is launched by
# START. The release comes at e2 through ack, and reaches the OSC flops while gate is still low,
# with every D at its reset value (the RTL testbench checks this at every release). Both sets
# of recovery and removal paths are therefore false.
set_false_path -from [get_clocks START] -to [get_pins */RESET_B]
set_false_path -from [get_clocks CLK32K] -through [get_pins {req$*/Q}] -to [get_clocks OSC]

# ack releases the clear of req at e3. req is clocked by the host's START, which bears no
# relation to CLK32K, so no recovery or removal check against it can hold. Note that req's D is
# tied high, so unlike the other flops it is not protected by its D: a START edge within a few
# nanoseconds of e3, or of the release of RST_N, can leave req metastable.
set_false_path -from [get_clocks CLK32K] -to [get_clocks START]

# Reset
# RST_N is asynchronous to every clock. Its paths are false because every CLK32K and OSC flop
# is released with its D at its reset value (the RTL testbench checks this at every release),
# so a release near a clock edge cannot upset it. req is the exception noted above.
set_input_delay 0.0 -clock CLK32K [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# Outputs
# The host reads COUNT and DONE in the CLK32K domain.
set_output_delay -max 1000.0 -clock CLK32K [get_ports {DONE COUNT[*]}]
set_output_delay -min 0.0    -clock CLK32K [get_ports {DONE COUNT[*]}]

# COUNT is launched by OSC but settles two OSC periods after the window closes, and DONE rises
# two CLK32K cycles later (about 61 us). The host reads COUNT only after DONE, so the OSC
# to COUNT paths are false.
set_false_path -from [get_clocks OSC] -to [get_ports {COUNT[*]}]

# A START edge clears COUNT and DONE at once through clr_n, whenever the host raises it, and
# the host waits for DONE before it reads either, so these paths are false as well.
set_false_path -from [get_clocks START] -to [get_ports {DONE COUNT[*]}]

# Port loads and drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
