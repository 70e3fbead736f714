* rico_dsm hold after a power-down release
.include ../spice/rico_dsm.spice
.include ../build/netlist/wake_ctrl.spice
.include ../build/netlist/phase_gen.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/sc_int1.spice
.include ../build/netlist/sc_int2.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/dac_ctrl.spice

* supplies, references and a +0.25 FS input through the source impedance
vdd vdd 0 {vdd}
vrefp vrefp_s 0 {vrefp}
vrefn vrefn_s 0 {vrefn}
vcm vcm_s 0 {vcm}
vinp inp_s 0 {vcm + 0.25 * (vrefp - vrefn) / 2}
vinn inn_s 0 {vcm - 0.25 * (vrefp - vrefn) / 2}
rrefp vrefp_s vrefp {rsrc}
rrefn vrefn_s vrefn {rsrc}
rcm vcm_s vcm {rsrc}
rinp inp_s inp {rsrc}
rinn inn_s inn {rsrc}
bibias vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))

* clock; PD falls mid-cycle at 2.3 us
* PWL clock with a point a tenth into each edge and every 2 ns for 30 ns after it, since a PULSE clock drops some edge breakpoints
vclk clk_s 0 pwl(0 0 {0.1 * tedge} {0.1 * vdd} {tedge} {vdd} {tedge + 2n} {vdd} {tedge + 4n} {vdd} {tedge + 6n} {vdd} {tedge + 8n} {vdd} {tedge + 10n} {vdd} {tedge + 12n} {vdd} {tedge + 14n} {vdd} {tedge + 16n} {vdd} {tedge + 18n} {vdd} {tedge + 20n} {vdd} {tedge + 22n} {vdd} {tedge + 24n} {vdd} {tedge + 26n} {vdd} {tedge + 28n} {vdd} {tedge + 30n} {vdd} {0.5 / fclk} {vdd} {0.5 / fclk + 0.1 * tedge} {0.9 * vdd} {0.5 / fclk + tedge} 0 {0.5 / fclk + tedge + 2n} 0 {0.5 / fclk + tedge + 4n} 0 {0.5 / fclk + tedge + 6n} 0 {0.5 / fclk + tedge + 8n} 0 {0.5 / fclk + tedge + 10n} 0 {0.5 / fclk + tedge + 12n} 0 {0.5 / fclk + tedge + 14n} 0 {0.5 / fclk + tedge + 16n} 0 {0.5 / fclk + tedge + 18n} 0 {0.5 / fclk + tedge + 20n} 0 {0.5 / fclk + tedge + 22n} 0 {0.5 / fclk + tedge + 24n} 0 {0.5 / fclk + tedge + 26n} 0 {0.5 / fclk + tedge + 28n} 0 {0.5 / fclk + tedge + 30n} 0 {1 / fclk} 0) r=0
vpd pd_s 0 pwl(0 {vdd} 2.3u {vdd} {2.3u + tedge} 0)
rclk clk_s clk {rsrc}
rpd pd_s pd {rsrc}

xdut vdd 0 inp inn vrefp vrefn vcm ibias clk pd bit rdy rico_dsm
cbit bit 0 50f
crdy rdy 0 50f

* mark the first reference connection
* SELP and SELN are never high together, so their sum crosses half VDD once a decision is applied.
bsel reference 0 v = v(xdut.selp) + v(xdut.seln) - v(vdd) / 2
vfreq frequency 0 {fclk}

* both DAC selects at once would tie each outer plate of Cs to VREFP and VREFN together;
* a product above 0.25 is the only way both can stand above half VDD at once
bboth both 0 v = v(xdut.selp) * v(xdut.seln) / (v(vdd) * v(vdd))

* 20 cycles
.save v(reference) v(frequency) v(both)
.tran 10n 20u 0 20n
.control
run
meas tran t_reference when v(reference)=0 rise=1
let hold_cycles = (t_reference - 2.3e-6) * v(frequency)[0]
print hold_cycles
meas tran sel_both max v(both)
.endc
