* rico_dsm power-down current
.include ../spice/rico_dsm.spice
.include ../build/netlist/wake_ctrl.spice
.include ../build/netlist/phase_gen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/sc_int1.spice
.include ../build/netlist/sc_int2.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/dac_ctrl.spice

* supplies, references and a mid-scale input through the source impedance
vdd vdd 0 {vdd}
vrefp vrefp_s 0 {vrefp}
vrefn vrefn_s 0 {vrefn}
vcm vcm_s 0 {vcm}
vinp inp_s 0 {vcm + 0.1}
vinn inn_s 0 {vcm - 0.1}
rrefp vrefp_s vrefp {rsrc}
rrefn vrefn_s vrefn {rsrc}
rcm vcm_s vcm {rsrc}
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}
vib vib 0 {vdd}
bibias vib ibias i = {ibias} * (1 - exp(-max(v(vib) - v(ibias), 0) / 0.05))

* converting from 2 us to 30 us, or held in power-down throughout
.param pd_hold = 0
* PWL clock with a point a tenth into each edge and every 2 ns for 30 ns after it, since a PULSE clock drops some edge breakpoints
vclk clk_s 0 pwl(0 0 {0.1 * tedge} {0.1 * vdd} {tedge} {vdd} {tedge + 2n} {vdd} {tedge + 4n} {vdd} {tedge + 6n} {vdd} {tedge + 8n} {vdd} {tedge + 10n} {vdd} {tedge + 12n} {vdd} {tedge + 14n} {vdd} {tedge + 16n} {vdd} {tedge + 18n} {vdd} {tedge + 20n} {vdd} {tedge + 22n} {vdd} {tedge + 24n} {vdd} {tedge + 26n} {vdd} {tedge + 28n} {vdd} {tedge + 30n} {vdd} {0.5 / fclk} {vdd} {0.5 / fclk + 0.1 * tedge} {0.9 * vdd} {0.5 / fclk + tedge} 0 {0.5 / fclk + tedge + 2n} 0 {0.5 / fclk + tedge + 4n} 0 {0.5 / fclk + tedge + 6n} 0 {0.5 / fclk + tedge + 8n} 0 {0.5 / fclk + tedge + 10n} 0 {0.5 / fclk + tedge + 12n} 0 {0.5 / fclk + tedge + 14n} 0 {0.5 / fclk + tedge + 16n} 0 {0.5 / fclk + tedge + 18n} 0 {0.5 / fclk + tedge + 20n} 0 {0.5 / fclk + tedge + 22n} 0 {0.5 / fclk + tedge + 24n} 0 {0.5 / fclk + tedge + 26n} 0 {0.5 / fclk + tedge + 28n} 0 {0.5 / fclk + tedge + 30n} 0 {1 / fclk} 0) r=0
vpd pd_s 0 pwl(0 {vdd} 2u {vdd} {2u + tedge} {vdd * pd_hold} {30u + tedge} {vdd * pd_hold} {30u + 2 * tedge} {vdd})
rclk clk_s clk {rsrc}
rpd pd_s pd {rsrc}

* PMOS tail gate forced for the first microsecond, or left alone
.param force_on = 0 tail_high = 0
vforce force 0 {vdd * tail_high}
vforce_on force_on 0 pwl(0 {force_on} 1u {force_on} {1u + tedge} 0)
sforce force xdut.xota.cmfb force_on 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk pd bit rdy rico_dsm
cbit bit 0 50f
crdy rdy 0 50f

* nanoamperes are read here, so this run keeps the tight tolerances
.option reltol=1e-4 trtol=7 abstol=1e-12 vntol=1e-6
.save i(vdd) i(vrefp) i(vrefn) i(vcm) i(vinp) i(vinn) i(vib)
.tran 2n 55u 0 10n
.control
echo "running: power-down entered from conversion"
run
let supply = -(i(vdd) + i(vrefp) + i(vrefn) + i(vcm) + i(vinp) + i(vinn) + i(vib))
meas tran ipd_conversion avg supply from=50u to=55u

* split the power-down current by pin
let pin_vdd = -1e9 * i(vdd)
let pin_vcm = -1e9 * i(vcm)
let pin_ibias = -1e9 * i(vib)
let pin_other = -1e9 * (i(vrefp) + i(vrefn) + i(vinp) + i(vinn))
meas tran ipd_vdd_na avg pin_vdd from=50u to=55u
meas tran ipd_vcm_na avg pin_vcm from=50u to=55u
meas tran ipd_ibias_na avg pin_ibias from=50u to=55u
meas tran ipd_other_na avg pin_other from=50u to=55u

echo "running: held in power-down, tail gate started at VSS"
alterparam pd_hold = 1
alterparam force_on = 1
alterparam tail_high = 0
reset
run
let supply = -(i(vdd) + i(vrefp) + i(vrefn) + i(vcm) + i(vinp) + i(vinn) + i(vib))
meas tran ipd_tail_vss avg supply from=50u to=55u

echo "running: held in power-down, tail gate started at VDD"
alterparam tail_high = 1
reset
run
let supply = -(i(vdd) + i(vrefp) + i(vrefn) + i(vcm) + i(vinp) + i(vinn) + i(vib))
meas tran ipd_tail_vdd avg supply from=50u to=55u

let worst = tran1.ipd_conversion
if tran2.ipd_tail_vss > worst
  let worst = tran2.ipd_tail_vss
end
if tran3.ipd_tail_vdd > worst
  let worst = tran3.ipd_tail_vdd
end
let ipd = 1e9 * worst
echo "ipd_na = $&ipd"
.endc
