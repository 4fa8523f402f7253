kavel-therm model bench: kt_rail on a swept DC load
* IU_RAIL is set at each point to the PTAT fit's value (rail_TvVDD, VDD in units of 10 mV).
.include design/kt_rail.sp
VSUP vdd 0 {vdd}
IRAIL vdd iu_rail 20n
XRAIL vdd 0 iu_rail vreg kt_rail
ILOAD vreg 0 80n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vreg)

* step the load at each temperature and supply
foreach vd 162 180 198
  let supply = $vd / 100
  alter vsup dc = $&supply
  foreach tc 0 15 30 50 70 85
    set temp = $tc
    let irail = rail_{$tc}v{$vd}
    alter irail dc = $&irail
    dc iload $&load_lo $&load_hi $&load_step
    wrdata rail_{$tc}_{$vd} v(vreg)
  end
end
quit
.endc
.end
