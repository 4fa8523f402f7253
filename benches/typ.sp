kavel-therm typ bench: the whole sensor, kt_core and kt_ctrl (d_cosim, WINDOW 8), one conversion
* The ring starts from an operating point with its output held low (.ic). RST_N releases at 1 us;
* a 100 ns START pulse at 35 us (after 30 us of settling) starts a conversion: kt_ctrl opens its
* window at the third CLK32K rising edge after START (e3) and counts OSC edges for 8 cycles of
* 32.768 kHz (244.14 us); DONE rises two cycles later, at about 406 us. benches/kt_read.py reads
* the ring frequency over [e3, e3 + 8 T] as N whole periods of OSC, decodes COUNT at the end, and
* prints count_err = COUNT - f x window. Build build/kt_cosim.so first (make cosim).
* OSC drives one sky130_fd_sc_hd__inv_1 on its own supply (the counter's first cell, as in the
* power bench), and the counter counts that cell's output, so it counts OSC's falling edges.
.include design/kt_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
VSUP rail 0 {vdd}
VMB rail vddb 0
VMD rail vddd 0
VLOG vlog 0 {vdd}
XDUT vddb vddd 0 osc vreg kt_core
.ic v(xdut.ro)=0

* Counter input: one inv_1, then the input of the next cell
XLOAD osc 0 0 vlog vlog oscb sky130_fd_sc_hd__inv_1
CLOADB oscb 0 2.3f

* Logic inputs: drivers at the corner's supply, 2 ns edges, CLK32K rising first at 40 us
VRST rst_n_drv 0 PWL(0 0 1u 0 1.002u {vdd})
VSTART start_drv 0 PWL(0 0 35u 0 35.002u {vdd} 35.1u {vdd} 35.102u 0)
VCLK clk32k_drv 0 PULSE(0 {vdd} 40u 2n 2n 15.2568u 30.517578125u)

* Driver output resistance into a standard-cell input (inv_1 pin A, 2.3 fF)
RRST rst_n_drv rst_n 1k
RSTART start_drv start 1k
RCLK clk32k_drv clk32k 1k
CRST rst_n 0 2.3f
CSTART start 0 2.3f
CCLK clk32k 0 2.3f

* kt_cosim: in[3:0] = {RST_N, START, CLK32K, OSC}, out[12:0] = {DONE, COUNT}, MSB first.
ain [rst_n start clk32k oscb] [d_rst_n d_start d_clk d_osc] a2d
.model a2d adc_bridge(in_low={vdd/2} in_high={vdd/2})
actl [d_rst_n d_start d_clk d_osc]
+ [d_done d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] kt_ctrl8
.model kt_ctrl8 d_cosim simulation="$ROOT/build/kt_cosim.so"
aout [d_done d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] d2a
.model d2a dac_bridge(out_low=0 out_high=1)

.control
save v(osc) v(oscb) v(vreg) v(clk32k) i(vmb) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
+ v(c7) v(c8) v(c9) v(c10) v(c11)
tran 100n 420u
set wr_singlescale
set wr_vecnames
wrdata typ.txt v(osc) v(oscb) v(vreg) v(clk32k) i(vmb) v(done) v(c0) v(c1) v(c2) v(c3) v(c4)
+ v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
.endc
.end
