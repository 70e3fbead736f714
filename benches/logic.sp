* rico_dsm control logic: clock phases, wake-up count and power-down current
.include ../build/netlist/wake_ctrl.spice
.include ../build/netlist/phase_gen.spice
.include ../build/netlist/dac_ctrl.spice
.include ../build/netlist/comparator.spice

* supply, clock and power-down through the pad resistance
* PD falls with CLK low here, and with CLK high in the second run
.param tpd_fall = 2.7u tpd_rise = 25u
vdd vdd 0 {vdd}
* PWL clock with a point a tenth into each edge and every 2 ns for 30 ns after it, since a PULSE clock drops some edge breakpoints
vclk clk_s 0 pwl(0 0 {0.1 * tedge} {0.1 * vdd} {tedge} {vdd} {tedge + 2n} {vdd} {tedge + 4n} {vdd} {tedge + 6n} {vdd} {tedge + 8n} {vdd} {tedge + 10n} {vdd} {tedge + 12n} {vdd} {tedge + 14n} {vdd} {tedge + 16n} {vdd} {tedge + 18n} {vdd} {tedge + 20n} {vdd} {tedge + 22n} {vdd} {tedge + 24n} {vdd} {tedge + 26n} {vdd} {tedge + 28n} {vdd} {tedge + 30n} {vdd} {0.5 / fclk} {vdd} {0.5 / fclk + 0.1 * tedge} {0.9 * vdd} {0.5 / fclk + tedge} 0 {0.5 / fclk + tedge + 2n} 0 {0.5 / fclk + tedge + 4n} 0 {0.5 / fclk + tedge + 6n} 0 {0.5 / fclk + tedge + 8n} 0 {0.5 / fclk + tedge + 10n} 0 {0.5 / fclk + tedge + 12n} 0 {0.5 / fclk + tedge + 14n} 0 {0.5 / fclk + tedge + 16n} 0 {0.5 / fclk + tedge + 18n} 0 {0.5 / fclk + tedge + 20n} 0 {0.5 / fclk + tedge + 22n} 0 {0.5 / fclk + tedge + 24n} 0 {0.5 / fclk + tedge + 26n} 0 {0.5 / fclk + tedge + 28n} 0 {0.5 / fclk + tedge + 30n} 0 {1 / fclk} 0) r=0
vpd pd_s 0 pwl(0 {vdd} {tpd_fall} {vdd} {tpd_fall + tedge} 0 {tpd_rise} 0 {tpd_rise + tedge} {vdd})
rclk clk_s clk {rsrc}
rpd pd_s pd {rsrc}

* amplifier output stand-in, 5 mV that flips sign every 3 us
vcm2 cm2 0 0.6
ev2p v2p cm2 vsgn 0 0.0025
ev2n v2n cm2 vsgn 0 -0.0025
vsgn vsgn 0 pwl(0 -1 10n 1 3.01u 1 3.02u -1 6u -1) r=0
vfreq frequency 0 {fclk}

* wake_ctrl on its own supply branch for its power-down current
vwake vdd vdd_wake 0
xwake clk pd run hold vdd_wake 0 wake_ctrl
xphase clk run p1 p1b p1e p1eb p2 p2b p2e p2eb ckc vdd 0 phase_gen
xcmp v2p v2n ckc hold d db vdd 0 comparator
xdac d db p2 selp selpb seln selnb vdd 0 dac_ctrl
xbit1 d bitb vdd 0 inv
xbit2 bitb bit vdd 0 inv
xrdy hold rdy vdd 0 inv

* switch gates and routing
cp1 p1 0 20f
cp1b p1b 0 20f
cp1e p1e 0 20f
cp1eb p1eb 0 20f
cp2 p2 0 20f
cp2b p2b 0 20f
cp2e p2e 0 20f
cp2eb p2eb 0 20f
crun run 0 30f
chold hold 0 30f
cselp selp 0 10f
cselpb selpb 0 10f
cseln seln 0 10f
cselnb selnb 0 10f
cbit bit 0 50f
crdy rdy 0 50f

.option reltol=1e-4 abstol=1e-12 vntol=1e-6
.save v(frequency) i(vwake) v(vdd) v(clk) v(pd) v(run) v(hold) v(p1) v(p1e) v(p2) v(p2e) v(ckc) v(d) v(db) v(selp) v(seln) i(vdd)
.tran 1n 45u 0 20n
.control
echo "running: wake-up, 13 cycles of conversion, power-down"
run
rusage all
* levels as fractions of the supply
let run_frac = v(run) / v(vdd)
let p1_n = v(p1) / v(vdd)
let p1e_n = v(p1e) / v(vdd)
let p2_n = v(p2) / v(vdd)
let p2e_n = v(p2e) / v(vdd)
let d_n = v(d) / v(vdd)

let pd_n = v(pd) / v(vdd)
meas tran t_pd when pd_n=0.5 fall=1
meas tran t_run when run_frac=0.5 rise=1
let hold_clk_low = (t_run - t_pd) * v(frequency)[0]
echo "hold_cycles_clk_low = $&hold_clk_low"

* delay of RUN after its rising CLK edge
let run_phase = t_run * v(frequency)[0]
let run_lag_low = 1e9 * (run_phase - floor(run_phase)) / v(frequency)[0]
echo "run_lag_clk_low_ns = $&run_lag_low"

* one cycle well after wake-up
meas tran p1_fall when p1_n=0.5 fall=1 from=15.4u
meas tran p1e_fall when p1e_n=0.5 fall=1 from=15.4u
meas tran p2_rise when p2_n=0.5 rise=1 from=15.4u
meas tran p2_fall when p2_n=0.5 fall=1 from=15.9u
meas tran p2e_fall when p2e_n=0.5 fall=1 from=15.9u
meas tran p1_rise when p1_n=0.5 rise=1 from=15.9u
let gap12 = 1e9 * (p2_rise - p1_fall)
let gap21 = 1e9 * (p1_rise - p2_fall)
let lead1 = 1e9 * (p1_fall - p1e_fall)
let lead2 = 1e9 * (p2_fall - p2e_fall)
echo "gap_p1_p2_ns = $&gap12"
echo "gap_p2_p1_ns = $&gap21"
echo "lead_p1e_ns = $&lead1"
echo "lead_p2e_ns = $&lead2"

* decisions follow the input sign, selects only inside phase 2
meas tran d_pos find d_n at=19.8u
meas tran d_neg find d_n at=16.8u
meas tran d_held find d_n at=8.8u
let decide_ok = (d_pos gt 0.5) * (d_neg lt 0.5) * (d_held lt 0.5)
echo "decide_ok = $&decide_ok"

* supply current after 20 us in power-down
meas tran ipd avg i(vdd) from=44u to=45u
let ipd_na = -1e9 * ipd
echo "ipd_na = $&ipd_na"
meas tran ipd_wake avg i(vwake) from=44u to=45u
let ipd_wake_na = 1e9 * ipd_wake
echo "ipd_wake_na = $&ipd_wake_na"

* release PD while CLK is high
echo "running: wake-up with PD falling while CLK is high"
alterparam tpd_fall = 2.3u
reset
run
let run_frac = v(run) / v(vdd)
let pd_n = v(pd) / v(vdd)
meas tran t_pd when pd_n=0.5 fall=1
meas tran t_run when run_frac=0.5 rise=1
let hold_clk_high = (t_run - t_pd) * v(frequency)[0]
echo "hold_cycles_clk_high = $&hold_clk_high"
let run_phase = t_run * v(frequency)[0]
let run_lag_high = 1e9 * (run_phase - floor(run_phase)) / v(frequency)[0]
echo "run_lag_clk_high_ns = $&run_lag_high"

* the worse of the two hold counts
let hold_min = (tran1.hold_clk_low + hold_clk_high - abs(tran1.hold_clk_low - hold_clk_high)) / 2
let hold_max = (tran1.hold_clk_low + hold_clk_high + abs(tran1.hold_clk_low - hold_clk_high)) / 2
echo "hold_cycles_min = $&hold_min"
echo "hold_cycles_max = $&hold_max"
.endc
.end
