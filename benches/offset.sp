* rico_dsm input offset from a 32-cycle integrator run
.include ../build/netlist/sc_int1.spice
.include ../build/netlist/sc_int2.spice
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/phase_gen.spice
.include ../build/netlist/dac_ctrl.spice

* supplies, references and a zero input through the source impedance
vdd vdd 0 {vdd}
vrefp vrefp_s 0 {vrefp}
vrefn vrefn_s 0 {vrefn}
vcm vcm_s 0 {vcm}
rrefp vrefp_s vrefp {rsrc}
rrefn vrefn_s vrefn {rsrc}
rcm vcm_s vcm {rsrc}
rinp vcm_s inp {rsrc}
rinn vcm_s inn {rsrc}
bibias vdd ibias i = {ibias} * (1 - exp(-max(v(vdd) - v(ibias), 0) / 0.05))

* clock, run and hold; held for one cycle, then running
* The operating point already holds the settled bias, so one held cycle is enough.
* PWL clock with a point a tenth into each edge and every 2 ns for 30 ns after it, since a PULSE clock drops some edge breakpoints
vclk clk_s 0 pwl(0 0 {0.1 * tedge} {0.1 * vdd} {tedge} {vdd} {tedge + 2n} {vdd} {tedge + 4n} {vdd} {tedge + 6n} {vdd} {tedge + 8n} {vdd} {tedge + 10n} {vdd} {tedge + 12n} {vdd} {tedge + 14n} {vdd} {tedge + 16n} {vdd} {tedge + 18n} {vdd} {tedge + 20n} {vdd} {tedge + 22n} {vdd} {tedge + 24n} {vdd} {tedge + 26n} {vdd} {tedge + 28n} {vdd} {tedge + 30n} {vdd} {0.5 / fclk} {vdd} {0.5 / fclk + 0.1 * tedge} {0.9 * vdd} {0.5 / fclk + tedge} 0 {0.5 / fclk + tedge + 2n} 0 {0.5 / fclk + tedge + 4n} 0 {0.5 / fclk + tedge + 6n} 0 {0.5 / fclk + tedge + 8n} 0 {0.5 / fclk + tedge + 10n} 0 {0.5 / fclk + tedge + 12n} 0 {0.5 / fclk + tedge + 14n} 0 {0.5 / fclk + tedge + 16n} 0 {0.5 / fclk + tedge + 18n} 0 {0.5 / fclk + tedge + 20n} 0 {0.5 / fclk + tedge + 22n} 0 {0.5 / fclk + tedge + 24n} 0 {0.5 / fclk + tedge + 26n} 0 {0.5 / fclk + tedge + 28n} 0 {0.5 / fclk + tedge + 30n} 0 {1 / fclk} 0) r=0
vrun run_s 0 pwl(0 0 {1 / fclk} 0 {1 / fclk + tedge} {vdd})
vhold hold_s 0 pwl(0 {vdd} {1 / fclk} {vdd} {1 / fclk + tedge} 0)
rclk clk_s clk {rsrc}
rrun run_s run {rsrc}
rhold hold_s hold {rsrc}

* forced bit pattern 1100, changing in phase 1
vd d_s 0 pwl(0 0 {1.25 / fclk} 0 {1.25 / fclk + tedge} {vdd} {3.25 / fclk} {vdd} {3.25 / fclk + tedge} 0 {5.25 / fclk} 0) r={1.25 / fclk}
vdb db_s 0 pwl(0 {vdd} {1.25 / fclk} {vdd} {1.25 / fclk + tedge} 0 {3.25 / fclk} 0 {3.25 / fclk + tedge} {vdd} {5.25 / fclk} {vdd}) r={1.25 / fclk}
rd d_s d {rsrc}
rdb db_s db {rsrc}

* the two integrators with their amplifier, phases and DAC control
xphase clk run p1 p1b p1e p1eb p2 p2b p2e p2eb ckc vdd 0 phase_gen
xdac d db p2 selp selpb seln selnb vdd 0 dac_ctrl
xbias ibias 0 vbn vdd 0 bias
xint1 inp inn vrefp vrefn vcm vip vin selp selpb seln selnb p1 p1b p1e p1eb p2e p2eb hold run vdd 0 sc_int1
xint2 vip vin aip ain v2p v2n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb hold run vdd 0 sc_int2
xota aip ain v2p v2n vcm vrefn vbn 0 p1 p1b p2 p2b hold run vdd 0 ota

* comparator input load
ccmpp v2p 0 10f
ccmpn v2n 0 10f
cckc ckc 0 10f

* the fitted intercepts are tens of microvolts, so this run keeps the tight tolerances
.option reltol=1e-4 trtol=7 abstol=1e-12 vntol=1e-6
.save v(vip) v(vin) v(v2p) v(v2n) v(d)
* The step limit only has to resolve the settled levels between edges.
.tran 2n {34 / fclk} 0 50n
.control
echo "running: 32 cycles at zero input"
run
rusage all
wrdata vi.txt v(vip)-v(vin)
wrdata v2.txt v(v2p)-v(v2n)
wrdata d.txt v(d)
.endc
