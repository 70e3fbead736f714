* rico_dsm first integrator: input against reference charge, and loop polarity
.include ../build/netlist/sc_int1.spice
.include ../build/netlist/sc_int2.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/phase_gen.spice
.include ../build/netlist/dac_ctrl.spice

* supplies and references through the source impedance
vdd vdd 0 {vdd}
vrefp vrefp_s 0 {vrefp}
vrefn vrefn_s 0 {vrefn}
vcm vcm_s 0 {vcm}
rrefp vrefp_s vrefp {rsrc}
rrefn vrefn_s vrefn {rsrc}
rcm vcm_s vcm {rsrc}
bibias vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))

* input of x full scales and a bit held at one level
.param x = 0 dhigh = 1
vinp inp_s 0 {vcm + x * (vrefp - vrefn) / 2}
vinn inn_s 0 {vcm - x * (vrefp - vrefn) / 2}
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}
vd d_s 0 {vdd * dhigh}
vdb db_s 0 {vdd * (1 - dhigh)}
rd d_s d {rsrc}
rdb db_s db {rsrc}

* held for two cycles, then four cycles running
* PWL clock with a point a tenth into each edge and every 2 ns for 30 ns after it, since a PULSE clock drops some edge breakpoints
vclk clk_s 0 pwl(0 0 {0.1 * tedge} {0.1 * vdd} {tedge} {vdd} {tedge + 2n} {vdd} {tedge + 4n} {vdd} {tedge + 6n} {vdd} {tedge + 8n} {vdd} {tedge + 10n} {vdd} {tedge + 12n} {vdd} {tedge + 14n} {vdd} {tedge + 16n} {vdd} {tedge + 18n} {vdd} {tedge + 20n} {vdd} {tedge + 22n} {vdd} {tedge + 24n} {vdd} {tedge + 26n} {vdd} {tedge + 28n} {vdd} {tedge + 30n} {vdd} {0.5 / fclk} {vdd} {0.5 / fclk + 0.1 * tedge} {0.9 * vdd} {0.5 / fclk + tedge} 0 {0.5 / fclk + tedge + 2n} 0 {0.5 / fclk + tedge + 4n} 0 {0.5 / fclk + tedge + 6n} 0 {0.5 / fclk + tedge + 8n} 0 {0.5 / fclk + tedge + 10n} 0 {0.5 / fclk + tedge + 12n} 0 {0.5 / fclk + tedge + 14n} 0 {0.5 / fclk + tedge + 16n} 0 {0.5 / fclk + tedge + 18n} 0 {0.5 / fclk + tedge + 20n} 0 {0.5 / fclk + tedge + 22n} 0 {0.5 / fclk + tedge + 24n} 0 {0.5 / fclk + tedge + 26n} 0 {0.5 / fclk + tedge + 28n} 0 {0.5 / fclk + tedge + 30n} 0 {1 / fclk} 0) r=0
vrun run_s 0 pwl(0 0 {2 / fclk} 0 {2 / fclk + tedge} {vdd})
vhold hold_s 0 pwl(0 {vdd} {2 / fclk} {vdd} {2 / fclk + tedge} 0)
rclk clk_s clk {rsrc}
rrun run_s run {rsrc}
rhold hold_s hold {rsrc}

xphase clk run p1 p1b p1e p1eb p2 p2b p2e p2eb ckc vdd 0 phase_gen
xdac d db p2 selp selpb seln selnb vdd 0 dac_ctrl
xbias ibias 0 vbn vdd 0 bias
xint1 inp inn vrefp vrefn vcm vip vin selp selpb seln selnb p1 p1b p1e p1eb p2e p2eb hold run vdd 0 sc_int1
xint2 vip vin aip ain v2p v2n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb hold run vdd 0 sc_int2
xota aip ain v2p v2n vcm vrefn vbn 0 p1 p1b p2 p2b hold run vdd 0 ota
ccmpp v2p 0 10f
ccmpn v2n 0 10f
cckc ckc 0 10f

* the weights are compared to 0.2 %, so this run keeps the tight tolerances
.option reltol=1e-4 trtol=7 abstol=1e-12 vntol=1e-6
.save v(vip) v(vin) v(v2p) v(v2n) v(vrefp_s) v(vrefn_s)
.tran 1n {6.3 / fclk} 0 5n
.control
* Vi is read in phase 1, after each sharing; V2 late in phase 2
echo "running: zero input, D high"
run
let vi = v(vip) - v(vin)
let v2 = v(v2p) - v(v2n)
let vref = v(vrefp_s) - v(vrefn_s)
meas tran swing find vref at=1u
meas tran vi3 find vi at=3.25u
meas tran vi6 find vi at=6.25u
meas tran v2a find v2 at=3.75u
meas tran v2b find v2 at=5.75u
echo "running: zero input, D low"
alterparam dhigh = 0
reset
run
let vi = v(vip) - v(vin)
let v2 = v(v2p) - v(v2n)
meas tran vi6 find vi at=6.25u
echo "running: +0.5 FS input, D high"
alterparam dhigh = 1
alterparam x = 0.5
reset
run
let vi = v(vip) - v(vin)
let v2 = v(v2p) - v(v2n)
meas tran vi6 find vi at=6.25u
echo "running: -0.5 FS input, D high"
alterparam x = -0.5
reset
run
let vi = v(vip) - v(vin)
let v2 = v(v2p) - v(v2n)
meas tran vi6 find vi at=6.25u

* four sharings from reset in each run
let reference_weight = (tran1.vi6 - tran2.vi6) / (2 * tran1.swing)
let input_weight = -(tran3.vi6 - tran4.vi6) / tran1.swing
let ratio_err = 100 * abs(input_weight / reference_weight - 1)
let vi_step = 1000 * (tran1.vi6 - tran1.vi3) / 3
let v2_step = 1000 * (tran1.v2b - tran1.v2a) / 2
echo "ratio_err_pct = $&ratio_err"
echo "vi_step_mv = $&vi_step"
echo "v2_step_mv = $&v2_step"
.endc
