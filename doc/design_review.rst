Design review of rico_dsm
=========================

The plan was reviewed twice before and during the first circuit work. Each row below is a
fault that a reviewer showed with a concrete case, the fix taken, and the test or run that
covers it. Rows R1 to R4 come from the second review, which was done by reading the plan and
the specification only; each of its cases was then checked against the circuit as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - Input sampled on the Cs top plate while the DAC stepped the bottom plate, so about
       1 fF of switch and wire capacitance on the top plate weighed the input by
       1 + Ctp/Cs against the reference (1.2 to 2.7 %FS at 0.5 FS).
     - serious
     - The input and the DAC act on the same outer plate. The inner plate sits on VCM in
       phase 1, opens first on P1E and shares into Ci in phase 2.
     - charge bench (ratio_err_pct, limit 0.2 %); density_typ and density_corners.
     - yes
   * - 2
     - Cs2 of 6.25 fF with the kit's 4 nm width variation left about 1.5 mV of switch
       charge offset at the input, 5.4 mV 3-sigma with the amplifier.
     - serious
     - Capacitors scaled to Cs 50 fF, Ci 2 pF, Cs2 12.5 fF, Cf 25 fF, and pair areas of
       60 um2 (NMOS) and 20 um2 (PMOS).
     - offset bench with 30 seeds; split run with mismatch only in the sc_int2 switches,
       recorded in the design notes.
     - yes
   * - 3
     - PD falling closed the bias path and started the clocks together, so the loop ran
       on a stale bit with no amplifier current (1.2 to 2.4 %FS step after wake-up).
     - serious
     - wake_ctrl holds the loop for 8 cycles after PD falls, with Ci and Cf reset and no
       reference connected, and releases it on a rising clock edge.
     - wake bench at every corner; latch started at each value at tt (design notes);
       planted fault that releases the loop one cycle after PD falls (release bench).
     - yes
   * - 4
     - In power-down only VBN and VBP were clamped, so the CMFB output kept the PMOS tail
       on and about 0.5 uA flowed at ff_hot.
     - serious
     - PD pulls every bias gate to its off rail, the PMOS tail gate included.
     - pd bench from conversion and from the tail gate started at VSS and at VDD.
     - yes
   * - 5
     - With the amplifier inputs at 0.6 V the stack at ss_cold left the PMOS tail 10 to
       30 mV.
     - moderate
     - Superseded by R1. The amplifier inputs rest at VCM, and the NMOS pair (2/30 um)
       has a low VGS, so both tails keep their headroom.
     - amp bench prints both tail voltages at every corner.
     - yes
   * - 6
     - The DAC mapping and the second integrator's polarity were not fixed, so a single
       sign error gives a stuck bit stream.
     - moderate
     - D high puts VREFP on the P-side outer plate, both integrators invert, and D is
       high when V2P > V2N.
     - charge bench with D held high at zero input: Vi rises by about alpha times 0.5 V
       a cycle and V2 falls. The review stated the opposite direction, which would be
       positive feedback under the loop equation; the equation was followed.
     - yes
   * - 7
     - A Hann window reads a perfect 1 kHz tone in 2^16 points at 41.8 dB.
     - moderate
     - Four-term Blackman-Harris window, tone taken as +-4 bins, bins 0 to 4 left out.
     - known-answer tests of the Tcl FFT (tests/fft_test.tcl): with a Hann window the pure
       tone reads 47.7 dB (41.8 dB with +-3 bins), and the test fails it.
     - yes
   * - 8
     - A free-running word counter lets the first valid word hold up to 125 power-down
       bits.
     - moderate
     - The decimator synchronises rdy, starts its count at the first decision and raises
       valid on the third word.
     - decimator bench releasing rdy at each of the 128 counter phases; planted fault that
       raises valid on the second word.
     - yes
   * - 9
     - At 6 CPU-minutes per 512 cycles the rows need up to 233 CPU-minutes, and a long wake
       run can pass a bench time-out.
     - moderate
     - CPU time of one 512-cycle run measured on the first whole netlist, TMAX set in every
       long deck, wake run kept to the hold plus 768 cycles with its own minutes.
     - modulator bench prints cpu_s; CI prints the time of each part.
     - yes
   * - R1
     - A VCMI of VGSn + 0.15 V puts the PMOS pair in triode at ff_hot (simulated: PMOS
       VSD of -12 mV with the output at 0.7 V).
     - serious
     - The replica is dropped and the amplifier inputs rest at VCM. At ff_hot the PMOS
       pair then keeps 97 mV with the output at 0.7 V.
     - amp bench at ff_hot and ss_cold.
     - yes
   * - R2
     - The first valid decimator word after a sleep entered mid-word, without rst_n,
       holds integrator state from before the sleep.
     - moderate
     - The decimator clears its integrators, combs and word counter while the
       synchronised rdy is low.
     - decimator bench checks the first valid word after a second sleep without rst_n,
       entered at each of the 128 word phases.
     - yes
   * - R3
     - The park switches hold the output common mode during the hold, so a wake-up time
       taken as the first entry into the band can pass while the CMFB is still settling.
     - moderate
     - The wake-up time is the latest of the first decision and the last cycle at which
       the tail current or the output common mode lies outside its band, searched to the
       end of the record.
     - wake bench and the wake_relapse case of the measurement tests.
     - yes
   * - R4
     - The drawn core has no sign-off configuration of its own, so CI would never judge
       its layout.
     - moderate
     - A second configuration of kind analog for the core, running the amplifier and
       integrator benches on its extracted netlist, with the layout fault.
     - signoff/core.toml: DRC and LVS of sc_int1 and ota, the amp rows and the charge rows on
       their extracted netlists at every corner, and the ci_wrong_side layout fault (clean-clone
       CI runs of commits 3cdb748 and 179a551, SIGNOFF PASS).
     - yes

The review of the first circuit (rows 10 to 15) and the review of the revised plan (rows 16
to 20) were made by reading the netlists and waveforms of the first circuit and by repeating
its failing runs. Their figures are in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 10
     - The whole modulator stopped with 'timestep too small' at ss_cold (x = +0.5 at
       294.5 us, the wake run at 143.5 us, the charge deck at its operating point), with
       NAND and NOR stack nodes below VSS and 9.2 Newton iterations a timepoint.
     - serious
     - Every stack node carries its estimated load, the slow-ramp delay cells of
       phase_gen are replaced, and Gear and the kit's models stay as they are.
     - modulator at ss_cold and x = +0.5, wake and charge at ss_cold, each run to its
       end; the modulator bench prints iterations_per_point and rejected_pct.
     - yes; every bench runs to its end at ss_cold since the node shunt went to 1e13 Ohm
       (design notes, Operating point at ss_cold)
   * - 11
     - One 512-cycle run cost 22 CPU-minutes with 325 MOS devices, so the sign-off run
       could not finish within CI's limit on a 2-core machine.
     - serious
     - 200 MOS devices or fewer, complements made once and routed, fewer edges a cycle.
     - the modulator bench prints cpu_s and points_per_cycle; CI prints each part's time.
     - yes; the budget is missed (235 devices, about 750 CPU-seconds a run, listed)
   * - 12
     - The offset missed its row with Cs2 = 12.5 fF (sigma 1.48 mV over 29 seeds).
     - serious
     - Cs2 = 25 fF and Cf = 50 fF, with Cs and Ci doubled (row 16).
     - offset bench, 30 seeds at tt; split runs per cause in the design notes.
     - yes
   * - 13
     - The NMOS input pair ran in moderate inversion (gm/Id = 11.8 per volt), because it
       shared the PMOS pair's gate voltage.
     - moderate
     - The NMOS gates get their own common mode (VREFN) through a level-shift capacitor,
       restored from VCM and VREFN by a switched capacitor and set by HOLD.
     - amp bench rows gm_id_n and gm_id_p at every corner.
     - yes
   * - 14
     - Power-down current was 88.9 nA at ff_hot, against a plan of 60 nA.
     - moderate
     - Fewer devices, short-L logic, park switches that do not leak from VCM.
     - pd bench at ff_hot, split by pin; crossing run at ff, 85 C, 1.08 V.
     - yes
   * - 15
     - The first review's polarity test had the wrong sign for the loop equation.
     - moderate
     - With D high and zero input, Vi rises by about alpha times 0.5 V a cycle and V2
       falls.
     - charge bench rows loop_polarity_vi and loop_polarity_v2.
     - yes
   * - 16
     - Doubling Cs2 alone raises the referral factor 1 + Cs2/Cs from 1.25 to 1.5, which
       leaves the amplifier's share larger.
     - serious
     - Cs = 100 fF, Ci = 4 pF, Cs2 = 25 fF, Cf = 50 fF, judged on 30 seeds.
     - offset bench, 30 seeds at tt.
     - yes
   * - 17
     - A level shift restored from the live summing node stores the amplifier's error and
       raises the offset by 1 + gm,n/gm,p.
     - serious
     - The restore capacitor is charged between VCM and VREFN in phase 2 and placed
       across the level-shift capacitor in phase 1; HOLD sets the shift directly.
     - offset bench; amp bench at every corner.
     - yes
   * - 18
     - 370 timepoints a cycle would cost 12 CPU-minutes a run even at 200 devices.
     - serious
     - 180 timepoints a cycle or fewer: aligned edges, no slow ramps, no floating stack
       nodes.
     - modulator bench prints points_per_cycle, iterations_per_point and cpu_s.
     - yes
   * - 19
     - The wake fault rerun on the wake bench at every corner, and a 1280-decision wake
       run, put the sign-off run over its budget.
     - moderate
     - The wake fault is aimed at a 20-cycle release bench, and the settled density is
       taken over 512 bits (768 decisions a wake run).
     - release bench row release_hold and its planted fault; CI prints each part's time.
     - yes
   * - 20
     - With a level shift, the NMOS gates of the amp bench had no DC path in .op and .ac.
     - moderate
     - Each NMOS gate is tied to its restored level through 1e12 H, with the restore
       capacitor's 80 MOhm equivalent across the tie.
     - amp bench prints vgn_v and itail_ua.
     - yes

The review of the drawn core and the whole macro (rows 21 to 29) read the netlists, the
extracted netlists, the layout and the model, and repeated the failing runs with the
simulator's own diagnostics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 20 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 21
     - Runs stopped with 'timestep too small' because one Newton solve ran away and ngspice
       retried from the failed iterate. A PULSE clock that dropped the breakpoint at the end
       of a rise, or a latch regenerating inside a long step, started it.
     - serious
     - Every bench drives CLK from a PWL source with a point a tenth into each edge and points
       every 2 ns for 30 ns after it. No bench reruns a stopped run.
     - every bench at every corner, and the crossings, run to their end; the 4 us
       reproduction is kept in the design notes.
     - yes
   * - 22
     - The drawn wiring of the restore nodes and inner plates weighs the amplifier's mismatch
       1.66 times more at the input, so the offset misses 4 mV.
     - serious
     - Cs moved into the ring's bottom row, so that the inner-plate straps are short (IPP
       wiring 23.4 to 15.0 fF), and Cs2 and Cf doubled to 50 and 100 fF, so that the switched
       wiring and switch charge weigh half as much. The ota's restore straps were not
       redrawn, and the drawn loads are not in the schematics, because the sign-off LVS
       refuses a capacitor that is not drawn (design notes, Offset of the drawn core).
     - offset bench, 30 seeds on the drawn core; 1 mV sensitivity runs, by hand, in the
       design notes.
     - partly
   * - 23
     - The SR latch sat on the StrongARM outputs, so the comparator had 3 to 4 mV of
       hysteresis.
     - serious
     - Equal inverters between each StrongARM output and a NOR latch.
     - comparator bench at every corner, row comparator_resolution.
     - yes
   * - 24
     - The model referred the amplifier's whole output noise to the input and left out the
       flicker and restore noise.
     - moderate
     - Sampled term from .noise at the amplifier input, plus the in-band low-frequency term.
     - model bench prints each noise term and the SNDR over noise seeds 1 to 4.
     - yes
   * - 25
     - On a fresh clone `make typ` found no layout, a missing PDK_ROOT gave a bare error, and
       the FFT reader took 0x10 as 16.
     - moderate
     - Every simulating target depends on the layout, make names a missing PDK_ROOT or
       FLOW_HOME, and the readers reject anything that is not a decimal number.
     - `make test` known-answer cases for hex, NaN and Inf inputs.
     - yes
   * - 26
     - The sign-off run cost about 330 CPU-minutes, too much for a 2-core machine.
     - serious
     - No reruns, a shorter wake bench, reltol = 5e-4 once the wake counter's latch nodes were
       loaded, the drawn ota's fingers merged, and 32-cycle offset and model loop runs.
     - CI prints each part's time and the CPU-seconds of the sign-off runs: 10422 in the CI run of
       commit 4faa593, four runs at once on 8 cores, above the plan's 9000 and listed as sim_cost.
     - yes, the figure missed
   * - 27
     - The decimator's constraints put BIT 200 ns after the edge, not 500 to 750 ns.
     - minor
     - Constrain with the macro's pin timing: BIT's input delay 500 to 750 ns.
     - decim_flow (decim_setup_slack, decim_hold_slack, decim_route).
     - yes
   * - 28
     - The model starts and decides differently from the circuit.
     - minor
     - The model starts with D = 1, decides before it updates, and keeps its state on a
       tie; the comparator has no hysteresis to carry. The circuit's first decision after
       release meets V2 on its parked level; D and DB are now a second NOR latch that
       switches break-before-make, so an undecided StrongARM holds the preset bit and the
       DAC never selects both references (design notes, Break-before-make bit).
     - model_agreement at every corner and input; comparator bench row d_both with the
       planted fault d_both; release bench row sel_both.
     - yes
   * - 29
     - Pairs of high-impedance nets are wired unevenly, which shifts the offset with no
       mismatch.
     - minor
     - Route the pairs alike. The ota's three pairs now read within 0.08 fF of each other
       (design notes, Pairs of nets in the drawn ota); the IPP and VIN pair of sc_int1 is not
       routed alike. The offset with no mismatch is +0.10 mV at tt before and after.
     - offset with no mismatch on the drawn core.
     - in part
   * - 30
     - Documents gave an 8.3 to 8.7 cycle hold, missed BIT rising with RDY, left PD at
       power-up open.
     - minor
     - State 8 to 9 cycles, BIT's rise with RDY, PD high through power-up.
     - README, datasheet.
     - yes
