# kavel-therm: the team's targets. Benches run through signoff (sim while designing, run to sign off).
CONFIG  := signoff/kavel_therm.toml
CORNER  ?= tt
VDD     ?= 1.8
SIM     := signoff sim $(CONFIG)

.PHONY: typ sweep-temp ripple lowslope test signoff lock clean

# The whole sensor at 27 degC with the counter (d_cosim, WINDOW 8): frequency, core current, count.
typ: cosim layout
	$(SIM) typ --corner tt

# Frequency at the six temperatures (and 20 degC), the slope s and the trim error, at one corner.
sweep-temp: layout
	$(SIM) trim --corner $(CORNER) --samples 0 --at vdd=$(VDD)

ripple: layout
	$(SIM) ripple --corner tt

# The supply and ripple benches on the sample of least slope at tt and ss (R31), outside CI.
lowslope: layout
	signoff sim signoff/kavel_therm_lowslope.toml supply_sample ripple_sample

# The tests: the RTL bench and the measurement tests, then every sign-off configuration: the DC
# rows on the schematic, the drawn core alone (DRC, LVS, extraction), then every row on the
# extracted core. Each signoff run's last line is its verdict.
test: rtl-test cosim layout
	python3 layout/capm_check.py build/layout/kt_core.gds > build/layout/capm.txt
	cat build/layout/capm.txt
	grep -qx 'capm_violations = 0' build/layout/capm.txt
	signoff run signoff/kavel_therm_dc.toml
	signoff run signoff/kt_core.toml
	signoff run $(CONFIG)

# The tests of benches/kt_read.py on synthetic waveforms; make test runs them after rtl-test.
.PHONY: read-test
test: read-test flow-test
read-test:
	python3 tests/test_kt_read.py

signoff: cosim layout
	signoff run signoff/kavel_therm_dc.toml
	signoff run signoff/kt_core.toml
	signoff run $(CONFIG)

# The drawn core: Magic writes build/layout/kt_core.gds (and one GDS a block); signoff extracts
# it to build/extracted/kt_core.spice; capm runs the kit's full-deck MIM rules on the GDS.
.PHONY: layout extract capm
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kt_core.tcl < /dev/null

extract: layout
	signoff extract signoff/kt_core.toml

capm: layout
	python3 layout/capm_check.py build/layout/kt_core.gds

clean:
	rm -rf build

include rtl/rtl.mk
include model/model.mk
