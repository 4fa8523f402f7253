# Crossing corners

The sign-off corners put every extreme on one side: ss is slow, cold and at 1.62 V with high
resistance and capacitance, and ff is fast, hot and at 1.98 V with low. The corners below cross
those ranges instead. Each block's shortest bench was run once at each of them, outside CI, on
the schematic of the leaf blocks (no wiring), nominal (no mismatch). The figures are for the
blocks as committed in eacc52e, with the copy cascodes and mirror cascodes split into
common-centroid halves. The schematic carries none of the drawn core's wiring, so its ring runs
faster than the extracted core's (273.77 against 226.54 kHz at tt, README). You can repeat any row
with the command in its last column, from the project's root.

`benches/crossings.toml` holds these corners, the five benches and their rows with the limits of
`signoff/kavel_therm.toml` and `signoff/kavel_therm_dc.toml`. It is kept out of `signoff/`
because CI runs every configuration there whole.

## Corners

| corner | process | VDD | temperature | res and cap | crossing |
|---|---|---|---|---|---|
| ff_hot_lowvdd | ff | 1.62 V | 85 degC | low | fast and hot at the lowest supply |
| ss_hot_lowvdd | ss | 1.62 V | 85 degC | high | slow and hot at the lowest supply |
| ff_cold_highvdd | ff | 1.98 V | 0 degC | low | fast and cold at the top supply |
| ss_cold_highvdd | ss | 1.98 V | 0 degC | high | slow and cold at the top supply |
| ss_lowrc | ss | 1.62 V | 0 degC | low | slow transistors, low passives |
| ff_highrc | ff | 1.98 V | 85 degC | high | fast transistors, high passives |

The first four can also be run from the sign-off configurations with `--at`, for example
`signoff sim signoff/kavel_therm.toml osc --corner ff --at temp=85 --at vdd=1.62`, which writes
the same deck.

## Results

| block | corner | bench | figure | limit | result | command |
|---|---|---|---|---|---|---|
| kt_ptat and kt_rail | ff_hot_lowvdd | oppoint | headroom 0.1112 V | >= 0.1 V | met | `signoff sim benches/crossings.toml oppoint --corner ff_hot_lowvdd --out build/w_cross/oppoint_ff_hot_lowvdd` |
| kt_ptat and kt_rail | ss_hot_lowvdd | oppoint | headroom 0.1079 V | >= 0.1 V | met | `signoff sim benches/crossings.toml oppoint --corner ss_hot_lowvdd --out build/w_cross/oppoint_ss_hot_lowvdd` |
| kt_ptat and kt_rail | ff_cold_highvdd | oppoint | headroom 0.1196 V | >= 0.1 V | met | `signoff sim benches/crossings.toml oppoint --corner ff_cold_highvdd --out build/w_cross/oppoint_ff_cold_highvdd` |
| kt_ptat and kt_rail | ss_cold_highvdd | oppoint | headroom 0.1161 V | >= 0.1 V | met | `signoff sim benches/crossings.toml oppoint --corner ss_cold_highvdd --out build/w_cross/oppoint_ss_cold_highvdd` |
| kt_ptat and kt_rail | ss_lowrc | oppoint | headroom 0.1156 V | >= 0.1 V | met | `signoff sim benches/crossings.toml oppoint --corner ss_lowrc --out build/w_cross/oppoint_ss_lowrc` |
| kt_ptat and kt_rail | ff_highrc | oppoint | headroom 0.1112 V | >= 0.1 V | met | `signoff sim benches/crossings.toml oppoint --corner ff_highrc --out build/w_cross/oppoint_ff_highrc` |
| kt_ring and kt_lshift | ff_hot_lowvdd | osc | 398.21 kHz | 100 to 500 kHz | met | `signoff sim benches/crossings.toml osc --corner ff_hot_lowvdd --out build/w_cross/osc_ff_hot_lowvdd` |
| kt_ring and kt_lshift | ss_hot_lowvdd | osc | 297.44 kHz | 100 to 500 kHz | met | `signoff sim benches/crossings.toml osc --corner ss_hot_lowvdd --out build/w_cross/osc_ss_hot_lowvdd` |
| kt_ring and kt_lshift | ff_cold_highvdd | osc | 285.55 kHz | 100 to 500 kHz | met | `signoff sim benches/crossings.toml osc --corner ff_cold_highvdd --out build/w_cross/osc_ff_cold_highvdd` |
| kt_ring and kt_lshift | ss_cold_highvdd | osc | 207.25 kHz | 100 to 500 kHz | met | `signoff sim benches/crossings.toml osc --corner ss_cold_highvdd --out build/w_cross/osc_ss_cold_highvdd` |
| kt_ring and kt_lshift | ss_lowrc | osc | 257.40 kHz | 100 to 500 kHz | met | `signoff sim benches/crossings.toml osc --corner ss_lowrc --out build/w_cross/osc_ss_lowrc` |
| kt_ring and kt_lshift | ff_highrc | osc | 325.88 kHz | 100 to 500 kHz | met | `signoff sim benches/crossings.toml osc --corner ff_highrc --out build/w_cross/osc_ff_highrc` |
| kt_startup | ff_hot_lowvdd | startup | 702.7 us | <= 2000 us | met | `signoff sim benches/crossings.toml startup --corner ff_hot_lowvdd --out build/w_cross/startup_ff_hot_lowvdd` |
| kt_startup | ss_hot_lowvdd | startup | 893.3 us | <= 2000 us | met | `signoff sim benches/crossings.toml startup --corner ss_hot_lowvdd --out build/w_cross/startup_ss_hot_lowvdd` |
| kt_startup | ff_cold_highvdd | startup | 946.0 us | <= 2000 us | met | `signoff sim benches/crossings.toml startup --corner ff_cold_highvdd --out build/w_cross/startup_ff_cold_highvdd` |
| kt_startup | ss_cold_highvdd | startup | 1234.8 us | <= 2000 us | met | `signoff sim benches/crossings.toml startup --corner ss_cold_highvdd --out build/w_cross/startup_ss_cold_highvdd` |
| kt_startup | ss_lowrc | startup | 1098.4 us | <= 2000 us | met | `signoff sim benches/crossings.toml startup --corner ss_lowrc --out build/w_cross/startup_ss_lowrc` |
| kt_startup | ff_highrc | startup | 786.1 us | <= 2000 us | met | `signoff sim benches/crossings.toml startup --corner ff_highrc --out build/w_cross/startup_ff_highrc` |
| kt_lshift | ff_hot_lowvdd | lshift | ratio 12.88 | >= 2 | met | `signoff sim benches/crossings.toml lshift --corner ff_hot_lowvdd --out build/w_cross/lshift_ff_hot_lowvdd` |
| kt_lshift | ss_hot_lowvdd | lshift | ratio 11.43 | >= 2 | met | `signoff sim benches/crossings.toml lshift --corner ss_hot_lowvdd --out build/w_cross/lshift_ss_hot_lowvdd` |
| kt_lshift | ff_cold_highvdd | lshift | ratio 6.05 | >= 2 | met | `signoff sim benches/crossings.toml lshift --corner ff_cold_highvdd --out build/w_cross/lshift_ff_cold_highvdd` |
| kt_lshift | ss_cold_highvdd | lshift | ratio 5.01 | >= 2 | met | `signoff sim benches/crossings.toml lshift --corner ss_cold_highvdd --out build/w_cross/lshift_ss_cold_highvdd` |
| kt_lshift | ss_lowrc | lshift | ratio 11.64 | >= 2 | met | `signoff sim benches/crossings.toml lshift --corner ss_lowrc --out build/w_cross/lshift_ss_lowrc` |
| kt_lshift | ff_highrc | lshift | ratio 6.40 | >= 2 | met | `signoff sim benches/crossings.toml lshift --corner ff_highrc --out build/w_cross/lshift_ff_highrc` |
| leakage | ff_hot_lowvdd | leakage | 0.2055 % of IU | <= 0.08 % | **missed** | `signoff sim benches/crossings.toml leakage --corner ff_hot_lowvdd --out build/w_cross/leakage_ff_hot_lowvdd` |
| leakage | ss_hot_lowvdd | leakage | 0.1883 % of IU | <= 0.08 % | **missed** | `signoff sim benches/crossings.toml leakage --corner ss_hot_lowvdd --out build/w_cross/leakage_ss_hot_lowvdd` |

Every block worked at every crossing. The two leakage rows are the only misses. They are read for
information at the hot crossings, and the same row at the ff corner is already listed in
`signoff/pending`.

## Reading the rows

The least headroom belongs to one of the copy's diode stacks (XMCX or XMCY) at every crossing.
It is smallest at ss_hot_lowvdd (0.1079 V), and every other device keeps at least 0.144 V
(XNCYA at ff_hot_lowvdd).

The startup bench ramps its own supply to 1.62 V, so only the corner's process, passives and
temperature reach it. At the first four corners it is therefore the same run as the sign-off row
startup_time at the ff or ss corner and the same temperature, and only ss_lowrc and ff_highrc are
new. The slowest start-up, 1234.8 us at ss_cold_highvdd, is 62% of the limit.

The lshift bench holds VREG at 0.95 V and drives RO as the ring does at fs, so only process,
temperature and VDD follow the corner. VREG in the core spans 0.844 V (ff_hot_lowvdd) to
0.973 V (ss_cold_highvdd) at these corners. The osc bench reads its frequency on OSC, after the
level shifter, so the shifter toggles in the core at each of them as well.

## Run time

The 26 runs were made one at a time, beside a CI run on the same machine, in 940 s of wall
time. Each startup run took 90 to 180 s, each osc run 12 to 18 s, each oppoint run about 6 s,
and each lshift or leakage run under 5 s.
