# Design notes

Each entry is a failure met while designing rico_dsm, with its cause and the fix. Figures name
the deck and corner that made them.

## Off NMOS leakage grows with channel length

An off sg13_lv_nmos of 0.15 um width at ff_hot (1.32 V across it, operating point) leaks
0.53 nA at L = 0.13 um, 1.6 nA at 0.2 um, 3.5 nA at 0.3 um and 6 nA at 1 um. The halo implant
raises the threshold of short devices, so a longer NMOS leaks more in this kit, the reverse of
what the plan assumed when it asked for L of 0.3 um or more in every logic gate. An off PMOS
leaks about ten times less. The logic keeps L = 0.3 um, and its power-down states are chosen so
that the high nodes sit on two off NMOS in series (comparator latch preset, dac_ctrl NAND
outputs, stacked PD switches in bias and ota).

## Amplifier

- A weak-inversion NMOS pair went into triode at ff_hot, because the long-L NMOS threshold is
  very low (VGS under 0.1 V at 0.25 uA). A narrow, long pair (2/30 um, 60 um2) fixed it.
- A 5:1 mirror ratio set by width gave about 7:1 through the narrow-width effect. Every mirror
  now uses equal unit fingers.
- Biasing the amplifier inputs through 1e14 Ohm in the AC bench drifted on about 19 pA of gate
  leakage per input at tt. The amp bench uses a 1e12 H DC path instead.
- The first CMFB phase margin was 24 deg. The PMOS tail and the CMFB diode were shortened to
  L = 1 um and 10 fF feed-forward capacitors from the outputs to the tail gate added a zero,
  which brought it to 65 to 78 deg over the corners (amp bench).
- The output common mode was 19.8 mV low at ss_cold, from the different VSD of the CMFB diode
  and the PMOS tail. A 21:4 finger ratio brought the error to -10.1 mV.
- Power-down current of bias and amplifier was 7.6 nA at ff_hot at first. Stacking the switches
  in the CMFB branch and in the IBIAS path brought it to 4.8 nA.

## Weak-inversion NMOS pair

The NMOS gates now sit on their own common mode, VREFN (0.35 V), through a 600 fF level-shift
capacitor from each amplifier input. A 12.5 fF restore capacitor is charged between VCM and VREFN
in phase 2 and placed across the level-shift capacitor in phase 1, and HOLD ties the NMOS gates
to VREFN. The failures on the way:

- A 20/3 um NMOS pair behind 200 fF gave 23 dB of gain at tt and 15 dB at ff_hot. Its output
  conductance was ten times the PMOS pair's, and its Cgd drove the floating gate in antiphase at
  0.31 of the input. An 8/8 um pair behind 600 fF fixed it.
- With only the 1e12 H tie of the amp bench, gate leakage against the level-shift capacitor set
  the NMOS gate below a few kHz, and the gain at 10 Hz read 5 dB under the mid-band figure. In the
  circuit the switched restore holds the gate like 80 MOhm (12.5 fF at 1 MHz), so the amp bench
  puts that resistor across the tie.
- An NMOS restore switch on the 0.6 V side was 18 MOhm at ss_cold, a 230 ns time constant against
  a 470 ns phase. PMOS switches serve the VCM side and NMOS switches the VREFN side.
- In power-down both phases are low, so the restore capacitors floated and the whole macro had
  no operating point (gmin and source stepping failed, and the release bench stopped at its
  transient start). HOLD now charges them as in phase 2 (two switches a side), and the
  operating point converges.
- The mid-band gain (100 kHz) is 34.7 dB at ff_hot, where the level shift passes only part of
  the input to the NMOS gate. The DC gain row holds (37.6 dB); a larger level-shift capacitor
  would raise it at the cost of area.

## Amplifier input common mode

The plan made a separate amplifier input common mode VCMI from a replica in bias. With the
outputs held at 0.7 V, the PMOS pair then had a VSD of -12 mV at ff_hot (triode), while with the
inputs at VCM it keeps 97 mV; at ss_cold the PMOS tail keeps 79 mV with VCM against 143 mV with
the replica. The replica was dropped, and sc_int2 parks the amplifier inputs on VCM. The NMOS
tails keep over 200 mV at every corner without a cascode, so bias is a plain mirror that makes
VBN alone, and the amplifier needs no PMOS bias.

## DAC timing

The plan gated the DAC switches with P2E. The sharing switch on the inner plate opens on P2E, and
the outer-plate DAC switches must open after it, so dac_ctrl gates them with P2 instead; its
select outputs fall 0.65 to 1.0 ns after P2 (dac_ctrl block bench, all corners).

## Logic rework

The logic was cut from 208 to 145 MOS devices: wake_ctrl from 96 to 78, phase_gen from 64 to 32
(the slow delay ramps replaced by inverters with 3.5 um PMOS), the comparator's latch and
outputs from 28 to 17, and the pin buffers from 8 to 6. Every NAND and NOR stack node carries
0.3 fF. The failures on the way:

- A dynamic toggle flop in the wake counter lost its precharged node at ff_hot, where a later
  stage holds its clock high for up to 2 us and off-PMOS leakage raised the node by 0.2 V in
  250 ns. RUN then rose after 2 cycles. The counter stays static.
- The SR latch placed straight on the StrongARM outputs with no preset came up at its
  metastable point in power-down, with 17.5 uA of crowbar current at ff_hot. One NMOS now pulls
  its qb node low while HOLD is high.
- Delay inverters with 1.5 um NMOS drew 23 nA at ff_hot in phase_gen, because a longer off NMOS
  leaks more in this kit. The NMOS is now 0.13 um and the delay comes from a 3.5 um PMOS.
- With 2.5 um PMOS the P2 to P1 gap was 4.76 ns at ff_hot. 3.5 um gives 6.41 ns, and ss_cold
  stays at 10.3 ns (logic bench). At ff, 1.32 V, -40 C the P2 to P1 gap is 4.92 ns. A 4.5 um P1
  pull-up gave 6.07 ns there and 10.9 ns at ss_cold, but it was reverted (see Stops at a clock
  edge), and the crossing stays listed.
- With 0.13 um NMOS in every gate cell the whole macro lost its operating point, although the
  logic bench converged. nor2 keeps 0.3 um NMOS, which restores it. The cause was not isolated
  to one device.
- The first reworked wake_ctrl released the loop 7.2 cycles after PD fell when PD fell while
  CLK was high (release bench, tt), because the gated clock rose as PD fell and the counter took
  that as its first edge. The clock gate is now an OR of CLK, PD and RUN, so releasing PD can
  only make it fall, and RUN rises on the ninth rising CLK edge after PD falls. The hold is 8 to
  9 cycles; it is 8.3 or 8.7 cycles for PD falling 0.3 us before or after a rising CLK edge
  (logic bench, every corner), and the first reference connection comes 9.2 cycles after PD
  falls (release bench, every corner).
- The ff_hot logic run stopped with 'timestep too small' at the fifth count, with a NOR3 stack
  node 10 mV above VDD and a NAND3 stack node floating at 0.3 to 0.4 V. Moving q0 from the top to
  the bottom of the HOLD decoder's stack cured it, and so did 1 fF on the NOR3 stack nodes.
  The first was kept.

## Wake counter

The three 18-device toggle flops of the wake counter were replaced by a 15-device static
toggle cell (xschem/toggle.sch), and the arm flag became a 6-device latch, so wake_ctrl went
from 80 to 67 devices. Each stage is a transmission-gate master and slave with a weak keeper
whose pull-down is cut while its own gate writes, and one NMOS on PD resets the master. The
failures on the way:

- Long-L NMOS keepers leaked about 5 nA each at ff_hot when off, and 4 nA a flop through the
  gate when on. The keepers use minimum-length NMOS and a long PMOS.
- With the clock device at the bottom of each keeper stack the ff_hot logic run stopped with
  'timestep too small' at node clk, 0.3 ns into the first counted CLK rise, with the stack node
  at about 0.3 V between two off devices. The clock device now sits next to the storage node.
- With a 4.5 um P1 pull-up in phase_gen the logic bench stopped the same way at 9.0 us at ff,
  1.08 V, 85 C, 0.3 ns into a CLK rise while the gated clock ck0b was pushed 26 mV above VDD.
  1 fF on ck0b removed the stop at all seven corners, and it was kept.

The hold stays 8.3 or 8.7 cycles and the first reference comes 9.21 cycles after PD falls at
every corner (table under Crossings), and wake_ctrl draws 8.8 nA in power-down at ff_hot
against 9.7 nA before.

Each toggle flop and the arm flag also carry a 10 fF MIM capacitor on every latch node. With
about 1 fF there, a looser tolerance made the counter release the loop 0.7 to 2 us after PD fell
(reltol = 1e-3 at ff_hot, chgtol = 1e-13 or reltol = 3e-4 with trtol = 20 at tt). Saved
waveforms showed one 0.275 ns step across the first counted ck0 rise in which the master node
of the first flop and the arm flag both flipped, although nothing had set the flag. A step of
that length spans many regeneration time constants of a 1 fF latch, so both states solve the
step's equations and Newton took the wrong one. With 10 fF the capacitor term holds each node
near its last value through such a step, and on 40 us decks of the whole modulator the loop is
released at 11.0 us at every corner with reltol = 1e-3. Flops of about 8 devices would need single-device pass gates, which lose
a threshold at 1.08 V and -40 C, or dynamic nodes, so the logic stays above the plan's 100
devices.

## Comparator

- With the NAND SR latch driven straight from the StrongARM, a 1 mV input repeated the previous
  decision, because the latch loaded the StrongARM outputs by a different amount for each
  stored bit. Inverters between the StrongARM and the latch fixed it.
- The plain SR latch left a NOR output high over two off NMOS in parallel in power-down,
  10.4 nA at ff_hot. HOLD now presets the latch so that every high node sits on two off NMOS
  in series, and the tail was narrowed to 0.3 um: 6.6 nA.
- An input pair of 1 um2 loaded each input with 12.4 fF once decided. It was cut to 1.6/0.5 um
  (about 10 fF), which leaves an offset sigma of about 6.5 mV. That offset is divided by the
  second integrator's gain in the loop.

## Park switches

A single NMOS that parks a plate on VCM while HOLD is high stalls at ss_cold, where its
gate-source voltage is only 0.48 V: a 100 fF node started at VDD was still at 0.83 V after
10 us. The plates of Cs and Cs2 are parked by single PMOS devices with the gate on HOLDB, which
reach VCM from either rail within 0.7 us at ss_cold. The Ci short and every signal-path switch
that passes a level near VCM stay transmission gates. The four DAC switches are single devices,
a PMOS to VREFP (0.85 V) and an NMOS to VREFN (0.35 V), which conduct at every corner, so sc_int1
holds 24 devices and sc_int2 28.

## Charge ratio at ss_cold

At ss_cold the charge bench read an input to reference weight error of 0.199 to 0.202 % against
its 0.2 % row (0.006 % at tt, 0.011 % at ff_hot). The error appeared from the second sharing on,
and only in the two runs at 0.5 FS, because from then on each outer plate starts phase 1 from
the reference of the previous phase 2 instead of from VCM. At -0.5 FS the P plate must move
0.375 V (VREFP to 0.475 V) and at +0.5 FS only 0.125 V, and the 0.3 um input gates, with
0.475 to 0.725 V on their channel at 1.08 V and -40 C, leave a residue of about 0.1 % of that
step after 470 ns. Both input gates were widened to 0.6 um: the error is 0.058 % at ss_cold
(charge bench, ss_cold, on the circuit of this change), and 1.2 um gave 0.068 % because the
channel charge grows. The Vi and V2 steps moved by less than 0.1 mV.

## Minimum-width switches under mismatch

Switches of 0.15/0.13 um were tried in the transmission gates to halve their channel charge. With
the kit's mismatch models, half of the offset bench's seeds then stopped at the operating point
with every node at NaN (offset bench, tt, samples 1 to 8); with 0.3 um widths every seed runs.
The transmission gates stay at 0.3/0.13 um.

## Input offset

The offset bench fits the sampled integrator states of a 32-cycle run (bit pattern 1100, zero
input) to the loop equations, and refers the two intercepts to the input as
vos = (e1 + (1 - beta) e2) / alpha, where e1 is the first integrator's charge error per cycle and
e2 the equivalent offset at the second integrator's input. With the capacitor set of the plan
(Cs2 = 12.5 fF, Cf = 25 fF) the offset misses the 4 mV row: over seeds 1 to 8 at tt the sigma is
1.28 mV and the 3-sigma bound -4.36 mV (offset bench, `signoff sim ... offset --samples 8`).
Split runs at tt over seeds 1 to 6, made by hand with the kit's mm_ok = 0 on every device but
the named ones, show where it comes from:

| Mismatch only in | sigma of vos |
|---|---|
| the sc_int2 switches | 0.95 mV (mean -0.47 mV) |
| the amplifier | 1.05 mV |

The sc_int2 share is above the plan's 0.8 mV. Its switches on the Cs2 plate that faces the
amplifier (VCMI and AIP sides) set the charge, and their threshold mismatch on 12.5 fF is the
cause. Two attempts were made:

1. Minimum-width switches (0.15/0.13 um) to halve the channel charge: the kit's mismatch models
   then give NaN at half of the seeds (see above), so the attempt was dropped.
2. Cs2 and Cf doubled to 25 fF and 50 fF (same g): sigma 0.95 mV and a 3-sigma bound of
   -3.04 mV over seeds 1 to 8 at tt, with g rising from 0.32 to 0.39 because the amplifier's
   0.5 pF input then weighs less against Cf. This changes the capacitor set of the plan, so it
   is left for a reviewed change, and the offset row stays open.

With the revised capacitor set (Cs = 100 fF, Ci = 4 pF, Cs2 = 25 fF, Cf = 50 fF) and the
level-shifted amplifier, the offset bench gave a mean of 0.074 mV and a sigma of 1.19 mV over
30 seeds at tt, so |mean| + 3 sigma is 3.65 mV (`signoff sim ... offset --corner tt`, before the
restore capacitors were given their hold switches). The 4 mV row is met, and the plan's 3 mV and
the 2 mV stretch are not. Split runs, made by hand with mm_ok = 0 on every device outside the
named block (5 to 7 seeds each, so the figures are rough):

| Mismatch only in | Seeds | mean | sigma |
|---|---|---|---|
| sc_int1 | 1 to 5 | 0.145 mV | 0.14 mV |
| sc_int2 | 1 to 5 | 0.111 mV | 0.97 mV |
| the amplifier | 1 to 7 | -0.375 mV | 0.80 mV |

The sc_int2 switches remain the largest share. A seed costs 44 to 57 CPU-seconds after the hold
was cut to one cycle and the maximum step raised from 5 to 50 ns. A 200 ns step or
vntol = 1e-5 did not help, because the edges of phase_gen and dac_ctrl set the step.

In the sign-off run of commit 6b3d7f6 (30 seeds at tt) the offset came to a sigma of 1.48 mV
with a mean of -0.05 mV over the 29 seeds that ran, a 3-sigma range of -4.49 to +4.39 mV; seed 13
stopped at its operating point with 'timestep too small'.

## Operating point in power-down

The level-shifted amplifier brought the failure back. Its two restore capacitors are switched by
P1 and P2 only, so in power-down, with both phases low, their plates had no DC path and the whole
macro found no operating point (release bench, tt). HOLD now charges them between VCM and VREFN,
as in phase 2, and the operating point converges without the transient fallback.

The first whole netlist had no operating point: gmin and source stepping both failed, and ngspice
fell back to a transient start. In power-down every switch of the integrators is open, so the
outer and inner plates of Cs and both plates of Cs2 had no DC path but switch leakage (a block
run of sc_int1 or sc_int2 alone, tt, showed the same). Transmission gates now park those plates
on VCM while HOLD is high, which also gives the loop a defined start. wake_ctrl had a counter rail
that floated in power-down for the same reason; an NMOS clamp now holds it at VSS.

## Reference pins

Each DAC switching moves about 12 fC into VREFP or VREFN, which behind the bench's 1 kOhm and the
pin's wiring recovers in well under a nanosecond. 1 pF of MIM decoupling on VREFP, VREFN and VCM
was tried inside sc_int1 to keep the kick small, but the kit's MIM model puts 55 mOhm in series
with each unit, and the 20 units of each decoupling capacitor made the run at ss_cold stop at
6 us with 'timestep too small' (x = 0.5), where the same deck without them ran on. The
decoupling was removed; the kick settles within the phase in either case.

## Simulation time of the whole modulator

The first whole netlist took 21 CPU-minutes for one 512-cycle run at tt with Gear integration
and reltol = 1e-4 (x = -0.5, run by hand through benches/modulator.tcl), against the plan's
4 minutes. About 400 timepoints a cycle are taken, most of them in the 25 ns after each clock
edge, and each Newton iteration costs about 4 us per MOS device, so the time follows the device
count. What was tried, each on a 60 us run of the whole modulator at tt:

| Change | CPU time | Outcome |
|---|---|---|
| TMAX of 20, 50 or 100 ns instead of 5 ns | within 2 % | the edges set the step, not TMAX |
| KLU solver | within 1 % | no gain |
| vntol = 1e-5, abstol = 1e-10 | -5 % | small gain |
| trtol = 20 | -40 % | dropped: runs stopped, see below |
| reltol = 1e-3 | -45 % | dropped: runs stopped, see below |
| trapezoidal integration | -45 % | rejected: it rings on the logic nodes, and the comparator outputs then both went high and stopped the run at VREFP |
| device bypass | none | OSDI devices are not bypassed |
| wake_ctrl reworked from 121 to 96 devices | -3 % | kept |
| both clock cells ideal (for reference only) | -57 % | the logic holds half of the cost |

With reltol = 1e-3 and Gear integration the whole-modulator runs stopped with 'timestep too small'
at node VREFP a few nanoseconds after a clock edge (tt, at 10.5 us, 58.5 us and 165.5 us in three
runs), and the same happened in five of nine corner runs with reltol = 1e-3, trtol = 20,
abstol = 1e-10, vntol = 1e-5 and node shunts, and in a wake run at tt at 301.5 us. At ss_cold the
operating point failed outright. Every node was NaN at the failure, and VREFP is only the first
node that ngspice checks. Just before one failure (tt, x = 0, 44 us) the inner stack nodes of a
few NOR and NAND gates sat outside the rails (1.29 V in phase_gen, -0.25 V in the comparator's
gates); such a node has only junction capacitance and no path but leakage when both devices are
off. The cause was not isolated device by device. A larger gmin (1e-10), cshunt of 1e-17 to
1e-15 F, a higher iteration limit, the KLU solver and a larger pivot tolerance only moved the
failure.

What held: Gear at reltol = 1e-4 with the default tolerances ran the three 512-cycle runs at tt
to the end, and a shunt of 1e15 Ohm at every node (rshunt, at most 1.3 fA a node, later 1e13 Ohm) lets the
power-down operating point at ss_cold converge without gmin or source stepping. With both, the
three decks that had stopped (tt at 131.5 us, ss_cold at 17.5 us and at the operating point) ran
past those points. Every bench therefore runs with method = gear, reltol = 1e-4 and
rshunt = 1e15. A 512-cycle run then takes 23 to 24 CPU-minutes at tt (cpu_s of the sign-off run of
commit 6b3d7f6, eight runs sharing eight cores), six times the plan's 4, and the whole CI run
takes over an hour on 8 cores against the aim of 30 minutes. Even so, the run at ss_cold with
x = 0.5 stopped at 294.5 us, the wake run at ss_cold at 143.5 us and the charge deck at ss_cold at
its operating point; those points stay open until the cause is found.

## Power-down current

The pd bench splits the power-down current at ff_hot by pin: 23.5 nA from VDD, 15.9 nA from
VCM and 1.1 nA into IBIAS, 40.4 nA in all against the 100 nA row and the plan's 60 nA
(`signoff sim ... pd --corner ff_hot` on the circuit of this change). The VDD share is
off-device leakage of the logic (about 20 nA in the logic bench, 9.7 nA of it in wake_ctrl)
and of the amplifier and bias (about 3.6 nA). The VCM share flows through the park switches into
the junctions of the nodes that they hold. The first circuit drew 88.9 nA, 70.5 nA of it from
VDD.

## Simulation cost after the rework

The rework cut rico_dsm from about 330 to 252 MOS devices and removed the slow delay ramps and
the unloaded stack nodes. A 512-cycle run now takes 794 to 841 CPU-seconds at tt and ff_hot,
with 319 to 330 timepoints a cycle (about 25 % of them rejected) (sign-off run of commit
d9f93d3 in a clean clone), against 1320 to 1440 seconds before. The bench printed 3.0 Newton
iterations a timepoint then, but that figure came from an integer division in the bench. The
logs of the sign-off run of commit 7e13688 give 3.85 to 3.96 at every corner, against 4.5 at tt
and 9.2 at ss_cold for the first circuit, and the bench now divides in floating point. A run is
still more than twice the plan's 360 seconds. The attempts:

1. Fewer devices and edges (logic from 208 to 147 devices, complements made once and routed):
   from about 1320 to 800 CPU-seconds.
2. reltol = 1e-3 on the same run at tt and x = 0.5: it stopped at 14.5 us with 'timestep too
   small' at VREFP, as the first circuit did, so the tolerance stays at 1e-4 and no comparison
   of decisions could be made.
3. The offset deck with a 50 ns or 200 ns maximum step and vntol = 1e-5: no gain beyond the
   first, because the logic's edges set the step.

4. A 100 ns maximum step instead of 20 ns. On a 40-cycle run at tt it saved 9 %, and on the
   whole 512-cycle run at tt and x = +0.5 only 3 % (751 against 775 CPU-seconds, run by hand from
   the bench's own deck). The two runs agreed in density (0.750 and 0.752) but not in decisions:
   143 of the 516 bits differed, the first at bit 108. The loop is marginally damped, so any
   change of step moves a later decision. A reltol of 3e-4 changed 8 of the first 36 decisions
   in the same way. The step stays at 20 ns, and no looser tolerance is used, because none can
   give the same 512 decisions as reltol = 1e-4.
5. Fewer devices: wake_ctrl from 80 to 67 (design notes, Wake counter) and the four DAC
   transmission gates of sc_int1 replaced by single devices, 235 devices in all.

The remaining cost follows the device count and the five groups of sequential edges a cycle
(P2 falling, P1 rising, P1 falling, P2 rising with the decision, and the DAC select), each of
which costs about 30 accepted timepoints at steps of 25 to 45 ps, and about a quarter of the
timepoints are rejected by the truncation-error test as an edge starts. Both stay listed.

## Operating point at ss_cold

In the sign-off run of commit d9f93d3 the whole macro found no operating point at ss_cold:
dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to a transient
start, which the modulator bench rejects. The power-down state was read from the transient
start by marking every MOS device with more than 0.35 V of drive as on and joining the nodes
that on devices connect. About 25 nodes reached no source that way, so only leakage set their
level: the amplifier's tail and CMFB sense nodes (ntail, ptail, sensep, sensen, cmtail), the
comparator's tail, and the stack nodes of the NAND, NOR and counter gates. At ss, -40 C an off
switch leaks well under a picoampere, so with the 1e15 Ohm node shunt these nodes sat on
conductances of 1e-15 S beside 1e-3 S elsewhere, and Newton could not settle them. With a
1e13 Ohm shunt (0.1 pA a volt, still below the leakage of one off switch at any other corner)
the operating point converges at once at ss_cold, without gmin or source stepping. The three
ss_cold runs of the modulator bench then ran to the end with density errors of 0, 0.195 and
0.195 %FS (x = -0.5, 0, +0.5) and 840 to 875 CPU-seconds each (`signoff sim ... modulator
--corner ss_cold` with rshunt = 1e13, on the circuit of commit fad032d). Clamping each of these
nodes with a device would have added about 25 devices against the simulation budget, so every
bench now runs with rshunt = 1e13.

## Model

The model's parameters come from a 32-cycle run of sc_int1, sc_int2, the amplifier, phase_gen
and dac_ctrl at each corner, with the bits forced to 1100 and the input to +-0.1 V in the
pattern 11110000, which is orthogonal to the bits, so that the fit separates the input weight
from the DAC weight. Every coefficient is fitted with its sign, so that a reversed DAC runs the
model's loop open instead of stopping the fit.

### Noise estimate

The noise is an estimate, because ngspice has no periodic noise analysis. Each cycle the model
draws noise1 at the input and noise2 at Vi. noise1 is the kT/C of Cs on each side at both of its
sampling events. noise2 holds three terms:

- the kT/C of Cs2 on each side at both of its sampling events,
- the amplifier's noise across Cs2 as P1E opens, which is the share of the ota and bias devices
  in a .noise run of phase 1 from 100 kHz to 10 GHz (the switches' share is already in the
  kT/C of Cs2),
- the noise across Cs2 from 10 Hz to the 3.9 kHz band edge, which is mostly the restore
  capacitor's kT/C, with the amplifier's flicker noise.

Cs2 keeps the amplifier's error once, as P1E opens, and nothing samples AIP in phase 2, so the
flicker and restore noise are not cancelled. The restore capacitor (C8 and C9 of the ota) is
charged to VCM - VREFN in phase 2 and placed across the level-shift capacitor in phase 1, so the
noise deck replaces it with a resistor of 1/(fclk C). C is read from the ota's netlist, drawn or
extracted (12.47 fF, 80.2 MOhm). Noise at Vi reaches the input through (1 - beta z^-1)/alpha,
about 1.5 near DC. The in-band term is drawn as a white Gaussian a cycle with the same in-band
power at the input.

The model bench prints each term in band and referred to the input, and takes the SNDR at
-6 dBFS as the lowest over noise seeds 1 to 4. The table gives the model bench at each corner
in the clean-clone CI run of commit 4faa593 (Cs2 = 50 fF and Cf = 100 fF since commit eac5666).

| Term (uV in band at the input) | tt | ss_cold | ff_hot |
|---|---|---|---|
| kT/C of Cs | 36.0 | 31.7 | 39.3 |
| kT/C of Cs2 | 89.5 | 83.0 | 98.6 |
| Amplifier noise kept by Cs2 | 21.3 | 12.3 | 27.1 |
| Flicker and restore noise | 67.5 | 64.1 | 79.1 |
| Total | 119.6 | 110.3 | 135.1 |
| SNDR over seeds 1 to 4 | 57.7 to 58.7 dB | 58.4 to 59.0 dB | 56.9 to 57.7 dB |
| SNDR without noise | 59.6 dB | 60.7 dB | 60.1 dB |

The CI run of commit a9db672, before the ota's pairs were routed alike, read the same terms
within 0.1 uV and an SNDR of 57.2 to 58.7, 57.8 to 59.0 and 57.1 to 58.2 dB (60.8, 60.7 and
60.6 dB without noise): the fitted loop gains move a little with the drawn wiring, and the
SNDR of one 2^16-cycle run moves by a few tenths of a dB with them.

On commit 22959b9, with Cs2 = 25 fF and Cf = 50 fF, the kT/C of Cs2 was 114.8, 109.5 and
127.1 uV and the total 137.2, 129.6 and 155.4 uV, for an SNDR of 56.9 to 58.6 dB.

The earlier estimate referred the amplifier's whole output noise to Vi and counted it twice
(2513 uV a cycle at tt), which held the SNDR at 51 to 54 dB.

### Start

While HOLD is high, sc_int1 and sc_int2 park Vi and V2 on VCM, and the comparator's latch is
preset, so D rises to 1 as HOLD falls. HOLD falls just after a CLK rise, so the first cycle
opens with phase 1, in which Cs samples the input and the DAC selects stay low because they
follow P2. The first decision, as phase 2 starts, meets V2 at its parked level, and the DAC
applies it in the same phase 2 with the first input sample. This decision is the first bit that
the modulator bench reads. The model starts the same way. Vi and V2 start at zero and D at 1,
and each cycle decides before it updates the integrators.

At that first decision V2P and V2N lie nanovolts apart, so the StrongARM is metastable. In
release runs at +0.25 FS (the release deck with saved waveforms, by hand, on the circuit of
commit 51cb7eb) the latch drove D = DB = 1, which the NOR latch does only while both StrongARM
outputs are low. SELP and SELN were then high together in the first phase 2 for 0.3 ns at tt and
4.6 ns at ss_cold, which ties each outer plate of Cs to VREFP and VREFN at once. At ff_hot D
stayed 1 throughout. The decision settled to 0 at tt and to 1 at ss_cold and ff_hot, and the
modulator bench at tt read a first bit of 0 at every input. The comparator alone with both
inputs at VCM keeps D = 1 at every corner (a two-cycle deck with the comparator bench's loads,
by hand), so the model keeps its latch state on a tie and starts with D = 1. The model cannot
follow a metastable decision, and you should expect its first bit to differ from the circuit's
at some corners until the circuit makes that decision deterministic.

Since then D and DB form a second NOR latch (Break-before-make bit): an undecided StrongARM
leaves both of its outputs low, which now holds the preset D = 1 instead of raising D and DB
together, and SELP and SELN no longer overlap in the first phase 2.

The comparator bench decides every opposite step of 0.25 mV, its smallest, at every corner (on
the circuit of commit 51cb7eb). V2 swings 13 to 15 mV rms and steps about 6 mV rms a cycle in the
model at -6 dBFS, so the model carries no comparator hysteresis.

### Agreement with the transistors

The model is held to the transistors without noise, because the transistor transient carries
none. The modulator bench gives these bit densities over 512 cycles in the clean-clone CI run of
commit 4faa593, the transistors first and the model second.

| x | tt | ss_cold | ff_hot |
|---|---|---|---|
| -0.5 | 0.25195, 0.25000 | 0.24805, 0.25000 | 0.25195, 0.25000 |
| 0 | 0.50195, 0.50000 | 0.50000, 0.50000 | 0.49805, 0.50000 |
| +0.5 | 0.74805, 0.75000 | 0.75000, 0.75000 | 0.75000, 0.75000 |

The largest difference is 1 bit, 0.20 %FS, against the 0.5 %FS row. In the CI run of commit
a9db672 it was 2 bits, 0.39 %FS at tt and x = +0.5.

The first fit deck stepped the input a quarter into phase 1. At ss_cold the input gates then
had only 250 ns to settle the step, so the fit left a residual of 84 uV (1.4 uV at tt) and
weighed the input 2.6 % below the reference (dac = 1.026), and the model's density at -0.5 FS
lay 0.98 %FS from the transistors'. The input now steps in phase 2, and at ss_cold dac is 1.006
and the residual 20 uV (model bench on commit 22959b9).

## Crossings

Each block's shortest bench was run once at the crossings of the ranges with `make crossings`
(benches/crossing_corners.toml), on the circuit of commit 7e13688, together with the three locked
corners (amp bench on commit 9e8c651, whose amplifier and bias are the same). ss_cold (ss, 1.08 V, -40 C) is a locked corner and is judged in the sign-off run.

| Block | Crossing | Figure | Result |
|---|---|---|---|
| ota and bias (amp) | ff, 1.08 V, 85 C | gain 37.7 dB, PM 111/72 deg | met |
| ota and bias (amp) | ff, 1.32 V, -40 C | gain 41.9 dB, PM 109/69 deg | met |
| ota and bias (amp) | ss, 1.08 V, -40 C, fast passives | gain 42.4 dB, PM 108/77 deg, tails 99/83 mV | met |
| ota and bias (amp) | ff, 1.32 V, 85 C, slow passives | gain 37.6 dB, PM 107/76 deg | met |
| sc_int1 and sc_int2 (charge) | all four | ratio error 0.0001 to 0.033 %, Vi step 11.33 to 11.35 mV, V2 step -10.3 to -10.9 mV | met |
| logic (logic) | ff, 1.08 V, 85 C | gaps 9.7/8.3 ns, leads 9.3/9.5 ns, hold 8.3 to 8.7 cycles | met |
| logic (logic) | ff, 1.32 V, -40 C | gaps 5.75/4.92 ns, leads 5.57/5.69 ns, hold 8.3 to 8.7 cycles | P2 to P1 gap missed, listed |
| logic (logic) | ss, 1.08 V, -40 C, fast passives | gaps 10.3/9.0 ns, leads 11.8/12.0 ns, hold 8.3 to 8.7 cycles | met |
| logic (logic) | ff, 1.32 V, 85 C, slow passives | gaps 7.5/6.4 ns, leads 6.8/6.9 ns, hold 8.3 to 8.7 cycles | met |
| whole macro (release) | all four | first reference 9.21 cycles after PD falls | met |

The ff, 1.32 V, -40 C logic run had stopped at 13.0 us and the ss, 1.08 V, -40 C one had found no
operating point with the old wake counter and the 1e15 Ohm shunt. Both now run to the end, and
the P2 to P1 gap of 4.92 ns at ff, 1.32 V, -40 C is listed.

## Stops at a clock edge

The sign-off run of commit 9e8c651, with a 4.5 um P1 pull-up in phase_gen, stopped three runs
with 'timestep too small': the modulator at ff_hot and x = -0.5 at 36.0 us, the wake run at
ff_hot at 58.0 us and offset seed 9 at 51.0 us. Each stop came on the first step after a rising
CLK breakpoint that was reached with a 20 to 50 ns step, with every node finite at the last
accepted point and VREFP named only as the first free node. Replaying offset seed 9 by hand
with gmin, abstol, rshunt (1e15 to 1e20), itl4 = 100 or device bypass changed nothing up to the
stop, so the stop follows from the trajectory alone. A 20 ns step limit, or the kit capacitor's
55 mOhm series resistor set to 55 Ohm or 55 uOhm in a run-time copy of the model, let that seed
run to its end, but each of these moves every timepoint, so they prove nothing. A clock made
from a tanh of a sine, with no breakpoints, stopped earlier (7 us), 6 ns before its edge.
With the 3.5 um pull-up restored, the three decks ran past their stops (offset seed 9 to its
end, the modulator to 60 us, the wake run to 70 us, by hand from the decks of that run), and
the offset bench had run all 30 seeds with it before. The sign-off run of commit 7e13688, with
the 3.5 um pull-up, then ran every bench to its end but one: the modulator at ff_hot and
x = +0.5 stopped at 51.0 us, again on the first step after a rising CLK breakpoint. The cause
inside ngspice or the models was not found, and that run stays listed.


## Reference decoupling

With the drawn core, the charge bench at ss_cold and -0.5 FS stopped 21 ns after a CLK fall, and
the modulator at tt and x = +0.5 (with an earlier ota layout) at 387.005 us, 5 ns after a CLK
rise, both with 'timestep too small' and VREFP named as the node in trouble. Both moments are
a DAC switch of sc_int1 turning on or off. VREFP reaches the macro through the 1 kOhm source
resistance of the bench and carried only the junctions of the two PMOS DAC switches and about
6 fF of wiring, so its time constant was a few picoseconds against 1 ns edges. The charge deck
of that stop was rerun at eight step ceilings from 3 to 7 ns: five of the eight stopped. With
200 fF or 600 fF from VREFP and VREFN to ground, 16 runs at step ceilings from 3.5 to 10 ns all
ran to their end, and the charge ratio stayed within 0.131 to 0.150 %.

The fix is reference decoupling on the macro: eight units of the dummy ring's bottom row, next
to the DAC switches, now carry VREFP (four units, about 400 fF) and VREFN (four units) on their
top plates, with their bottom plates on the VSS sheet (XCRP and XCRN in sc_int1). They cost no
area and leave the array's surroundings unchanged. The DAC draws its charge from them and they
recharge through the source resistance within a nanosecond. With them, the charge deck of the
drawn core ran to its end at all eight step ceilings from 3 to 7 ns.

The decoupling did not stop the whole modulator from stopping. In the clean-clone CI run of
commit 3cdb748, four of the nine 512-cycle runs stopped with 'timestep too small' and VREFP
named: ff_hot at x = -0.5 at 153.000 us (on a rising CLK edge), ss_cold at -0.5 at 261.52 us,
tt at +0.5 at 341.005 us and tt at 0 at 386.51 us. Every node was NaN at the stops analysed
before (Simulation time of the whole modulator), so VREFP is the first node checked rather than
the cause. The cause was not found then. The modulator bench then ran a stopped deck once more with
a 10 ns step cap in place of 20 ns (removed since, see Why runs stop). The ff_hot run above
then ran to its end (density error 0.39 %FS, model difference 0.39 %FS, 1083 CPU-seconds for
the second run). The second run changes only the step cap, but it costs a whole run again.

## Offset of the drawn core

The first sign-off run on the drawn core (CI of commit 3cdb748) read an offset of -1.4 to
+7.6 mV over 30 seeds, mean and 3 sigma, against -2.8 to +3.2 mV on the schematic. With no
mismatch it read 3.08 mV against 0.17 mV, nearly all in the second integrator's error term.
In the ota's fourth routing channel the P1 track ran beside AIP and the P2 track beside AIN, so
AIP took 2.2 fF from P1 and AIN 2.1 fF from P2, while each had almost none from the other
clock. The channel now holds the clock tracks lowest, then VBN, then AIP and AIN, and the
offset with no mismatch is -0.28 mV. Over 30 seeds (CI of commit 179a551) it reads -4.50 to
+3.77 mV (mean -0.36 mV, sigma 1.38 mV) against a sigma of about 1.0 mV on the schematic, so
the 4 mV row is missed. Why the spread grew on the drawn core was not found then (see Gate-source
sensitivity below). In sc_int1 the largest unlike couplings are about 1 fF
(IPP to VIN 1.6 fF against IPN to VIP 0.4 fF), against Cs of 100 fF, and its error term stays
below 4 uV.

After the changes of Tolerance and cost and the 30 ns clock points, the sign-off run of the
modulator configuration (CI of commit 62469a6) read -4.43 to +3.11 mV over 30 seeds (mean
-0.22 mV, sigma 1.55 mV, mean and 3 sigma -4.86 to +4.42 mV), so the 4 mV row was missed, and
it was still missed in the CI run of commit 51cb7eb.

### Gate-source sensitivity

A 1 mV source in series with the gates of one side of a pair, with no mismatch anywhere, shows
how much of the amplifier's own offset reaches the input. Each figure below is the offset with
the source less the offset without it, from copies of the offset deck run by hand at tt with
ngspice and the offset bench's fit.

| Circuit | PMOS pair | NMOS pair | Offset with no source |
|---|---|---|---|
| schematic cells | -0.751 | -0.645 | +0.092 mV |
| drawn cells of commit 51cb7eb | -1.284 | -1.087 | -0.260 mV |
| the same, 50 fF restore capacitors | -1.322 | -1.122 | -0.425 mV |
| commit 51cb7eb, every coupling to the restore nodes removed from the extraction | -0.892 | | |
| the same, only the couplings to the PMOS-side restore node removed | -1.109 | | |
| the same, only the couplings to the NMOS-side restore node removed | -1.069 | | |
| 50 fF restore capacitors, couplings to the restore nodes removed | -0.885 | | |
| 50 fF restore capacitors, couplings to IPP and IPN removed | -1.113 | | |
| sc_int1 with Cs in the bottom row, ota of commit 51cb7eb | -1.210 | | -0.216 mV |

The drawn cells weigh the amplifier's offset 1.7 times more than the schematic. Capacitance that
is switched between a fixed node (VCM, VREFN) in one phase and AIP, AIN or GNP, GNN in the other
carries Cp times the offset into the summing node every cycle, as a second Cs2 would. The drawn
restore straps and the inner plates of Cs, which ran past the centre of the Ci array, are such
capacitance. A larger restore capacitor does not help, because it is the wiring around it that
is switched, not its own charge that is restored.

### Split by block

Eight seeds at tt, with mm_ok = 0 on every device outside the named group (copies of the offset
deck run by hand, sc_int1 with Cs in the bottom row, Cs2 = 25 fF):

| Mismatch only in | sigma of vos |
|---|---|
| the ota's two input pairs | 1.06 mV |
| the ota's other devices | 0.18 mV |
| outside the ota, mostly the sc_int2 switches | 0.96 mV |

The same eight seeds with every device mismatched gave a sigma of 1.06 mV with Cs2 = 25 fF,
0.63 mV with Cs2 = 50 fF and Cf = 100 fF, and 0.67 mV with the PMOS pair doubled as well. The
PMOS pair was left as it is.

### Attempts

Each attempt is the offset bench over 30 seeds at tt (`signoff sim signoff/modulator.toml offset
--corner tt`), from the circuit of commit abffa65 with the change named.

1. Restore capacitors C8 and C9 of the ota raised from 12.5 to 50 fF: -4.57 to +3.08 mV, sigma
   1.53 mV, mean and 3 sigma -4.99 to +4.20 mV. Missed, and reverted: the sensitivity table shows
   why the capacitor itself does not matter.
2. Cs+ and Cs- of sc_int1, with the holes where their top plates drop to metal4, moved from the
   centre of the array into the bottom row of the ring, between the reference units, so that the
   inner plates reach the switches in a short strap and no longer run past the Ci array. The
   inner plates IPP and IPN then carry 15.0 fF of wiring, from 23.4 fF, and 3.1 fF of it to VSS,
   from 10.7 fF. The four centre units are left empty, so Ci keeps its 40 units a side and its
   common centroid. -4.06 to +2.36 mV, sigma 1.51 mV, mean and 3 sigma -4.84 to +4.25 mV, and
   (1 - beta)/alpha fell from 1.51 to 1.43. Missed; kept.
3. Cs2 and Cf doubled to 50 and 100 fF (g unchanged), on top of attempt 2: -2.30 to +2.12 mV,
   sigma 1.07 mV, mean and 3 sigma -3.23 to +3.21 mV; with no mismatch +0.11 mV. The 4 mV row is
   met, the plan's 3 mV aim narrowly missed, the 2 mV stretch missed. The referral factor
   (1 - beta)/alpha rose to 1.68 (beta 0.9608, alpha 0.02329), but the switch charge and the
   switched wiring now weigh half as much against Cs2. This departs from the plan's 25 and 50 fF.
   The charge rows (ratio error at most 0.107 %), the amplifier rows (gain at least 36.9 dB at
   ff_hot, phase margins 97.0 and 69.6 degrees) and the model's SNDR (57.2 dB at tt, noise
   seeds 1 to 4, 119.6 uV in band) held on the same circuit.

The ota's restore straps were not redrawn. The drawn wiring loads were not put into the
schematics: the sign-off LVS of a drawn cell refuses a schematic that holds a capacitor which
is not drawn, so the schematic runs still see no wiring (listed as schematic_loads).

The sign-off run of the modulator configuration in the clean-clone CI run of commit a9db672,
on the circuit of attempts 2 and 3 with the comparator of Break-before-make bit, read -2.30 to
+2.12 mV over the 30 seeds at tt (mean -0.013 mV, sigma 1.073 mV, mean and 3 sigma -3.23 to
+3.21 mV): the 4 mV row is met, and the 2 mV stretch is missed and listed.

## Pairs of nets in the drawn ota

In the drawn ota, AIP ran beside VBN in channel 4 and AIN did not, and V2P ran beside the NMOS
and PMOS tails in channels 3 and 5 and V2N did not (Design review of rico_dsm, row 29). Each of
those channels now holds a second track of the shared net on the other side of the pair: VBN
above AIN in channel 4, and ntail and ptail below V2N in channels 3 and 5. Each second track
runs over the mirror image of the span where the partner's track runs beside the net's own
track, tied to the net by a via2 on a drop of the net or a via3 on its trunk. A second track at the bottom of a
channel also sees the contacts and drops of the row below, so the ntail and ptail tracks keep
0.7 and 0.5 of that span, the lengths at which the extraction read the pairs alike. The ota
grows from 76.0 x 59.1 um to 76.0 x 61.2 um. Magic's extraction of `make layout`, coupling of
each net of a pair to the shared net:

| Pair | Before | After |
|---|---|---|
| AIP to VBN, AIN to VBN | 1.524, 0.183 fF | 1.786, 1.714 fF |
| V2P to ntail, V2N to ntail | 1.218, 0.390 fF | 1.220, 1.216 fF |
| V2P to ptail, V2N to ptail | 3.412, 2.337 fF | 3.499, 3.458 fF |

With the whole span, the second tracks read V2N to ntail 1.560 fF against 1.250 and V2N to ptail
4.494 fF against 3.564. The offset with no mismatch at tt (`signoff sim signoff/modulator.toml
offset --corner tt --samples 0`) reads +0.101 mV against +0.098 mV before, so these couplings
were not what sets it. Over 30 seeds at tt it reads -1.73 to +2.13 mV (sigma 1.09 mV, mean and
3 sigma -3.16 to +3.39 mV) against -2.30 to +2.12 mV (sigma 1.07 mV); the extraction lists the
devices in another order, so each seed draws its mismatch in another order too. The sign-off run
of the clean-clone CI run of commit 4faa593 reads the same over its 30 seeds.

The first integrator's pair is not routed alike: the Ci- bus reaches its drop through the
channel between Cs+ and Cs- on the array's axis, and couples 0.86 fF to IPP, where no Ci+ wire
comes near IPN (signoff's extraction in the CI runs of commits 63197ac and 4faa593). It stays listed
(route_pairs).

## Mirror fingers in the drawn ota

The first drawn ota used wider fingers than the schematic for its mirrors: the NMOS tail XM6 as
two 2.5/4 um fingers against five 1/4 um ones (the unit of the bias diode it mirrors), and XM1
and XM7 as 1.75 um and 1 um fingers against 0.5 um. LVS compares total widths only, so it
passed, but the narrow-width effect of the kit made the drawn tail carry 0.543 uA against
0.475 uA for the schematic device at the same VBN, 14 % more. The amp bench, whose replicas
followed the schematic, then read gm/Id of the NMOS pair as 23.7 at tt against 25.3 for the
drawn devices. The layout now draws the schematic's unit fingers (XM6 five 1/4 um fingers, XM1
21 and XM7 four 0.5/1 um fingers), and the schematic gives the pairs the fingers that are
drawn (four 5/1 um fingers a side for the PMOS pair, two 4/8 um fingers for the NMOS pair).
The finger split of the pairs lowered the DC gain at ff_hot on the schematic from 37.6 to
36.8 dB, still above the 36 dB row.

## Probes on the extracted core

The extracted netlists number their devices, so the device probes of the amp bench (tail
current, gm/Id of both pairs) and of the wake bench (tail current) would not resolve. Each
probe is replaced by a replica device in the bench, driven by voltage-controlled sources from
the gate, drain and source voltages of the device it stands for. On the schematic the replicas
read exactly what the probes read (itail 0.481 uA, gm/Id 26.0 and 30.0 at tt). The model bench
finds Cs and Cs2 by the nets of their plates instead of their instance names.

The planted DAC fault moved from sc_int1's schematic to dac_ctrl (the two select gates take
each other's data input), because sc_int1 is now simulated from its layout and a schematic
patch there would only fail LVS.

## Core layout

layout/core.tcl draws sc_int1 and ota with the kit's Magic device generators and wires them by
hand. Extraction is capacitance only.

sc_int1 (147.1 x 127.5 um) is a 14 by 9 grid of 8.11 um MIM units at a 9.91 um pitch. Ci+ and
Ci- take whole columns in the order abba abba abba, so both centroids lie on the array centre.
Cs+ and Cs- sit side by side in the middle of the ring's bottom row, each beside a hole where
its top plate drops to metal4, with four reference units on either side, so that the inner
plates reach the switches below in a short strap. The four centre units of the array are left
empty, so that Ci keeps 40 units a side about the centre (Offset of the drawn core, attempt 2). A ring of units surrounds the
array, and every Ci and ring unit has its bottom plate on one VSS sheet on metal5, which
shields the top plates. The 24 switches sit in two mirrored rows below the array.

ota (76.0 x 59.1 um) is mirrored about its vertical centre line. The PMOS pair is interleaved
ABBA ABBA in 5 um fingers in its own ptail well, the NMOS pair ABBA in 4 um fingers, each with
dummies at the ends. The tails, CMFB pairs and restore switches are placed on the axis or in
mirrored pairs, and the level-shift, restore and CMFB capacitors in mirrored pairs beside them.

Extraction adds 410 fF of wiring to sc_int1 and 291 fF to ota. Against the schematic, the CMFB
loop's phase margin at ff_hot fell from 71.5 to 64.5 degrees, mostly from 44 fF of wiring on
cmfb, and the charge weight error at ss_cold rose from 0.056 to 0.145 %, against the 0.2 % row
(CI of commit 179a551: 65.1 degrees and 0.145 %).
The paired nets match within 1.3 fF (V2P 21.3 and V2N 21.3 fF, GNP 33.5 and GNN 32.4 fF, AIP 21.8
and AIN 20.5 fF before the channel 4 change, 19.7 and 17.9 fF after it, VIP 149.0 and VIN
147.1 fF).

## Wake-up at -0.5 FS

The wake bench was run once at tt with x = -0.5 (a copy of the deck, outside CI, on commit
d9f93d3): wake-up in 9.2 us and a density step of 0.78 %FS, both within their rows.

## Wake-up

The comparator's HOLD input presets its SR latch to q = 1 for the whole hold, so the latch
cannot start the run at the other value, and the case of the review's third finding with the
latch starting at each value reduces to one run. The first phase 2 comes after the first
decision, so the preset value never reaches the DAC. This was read from the schematic and the
phase order; no separate run was made with the latch forced the other way.

The wake-up time is taken as the latest of the first decision and the last cycle, searched to
the end of the record, at which the amplifier's NMOS tail current lies outside 5 % of its final
value or its output common mode outside 20 mV. The park switches hold the outputs on VCM during
the hold, so the first entry into the band says nothing about the CMFB; a relapse after it is
caught by the search to the end.

## Why runs stop

The 'timestep too small' stops of the drawn core are numerical, not a bad circuit state.
ngspice-45 retries a failed timestep from the last failed Newton iterate instead of the last
accepted solution, and the kit's PSP103 model has no Newton limiting, so one solve that runs away
poisons every smaller retry and the run ends with every node NaN. VREFP is only the first node
that ngspice names. Two things start the runaway:

- A PULSE clock sets no breakpoint at the end of about a third of its rising edges, because the
  edge is reached a few ulps early and the breakpoint is dropped as too close. The next step is
  then 1 to 2 ns of backward Euler across the whole edge (the ff_hot stops at 41.000 and
  58.000 us).
- A comparator decision near balance, about 8.5 ns after a CLK fall, falls inside a step much
  longer than the latch's regeneration time constant (the stops at 100.508 and 73.508 us).

The smallest reproduction is the ff_hot deck at x = 0 with a 10 ns step cap, cut to 4 us. Run
by hand from the deck of the sign-off bench, it stops at 3.0003 us after 4.0 CPU-seconds and 428
accepted timepoints. With the paced clock below, the same deck runs to its end in 5.9
CPU-seconds.

Every bench therefore drives CLK from a PWL source with the same 1 ns corners, repeated with
r=0, and with collinear points every 2 ns for 20 ns after each edge. ngspice takes each point as
a breakpoint, so the step restarts through the phase edges and the decision window. Points only
after the falling edges were tried first, and the logic bench's second run (PD falling while CLK
is high) then stopped at 9.0003 us, 0.3 ns into a rising edge, at tt. With points after both
edges both runs pass at every corner and at the four crossings. On a 60 us deck of the whole
modulator at tt the paced clock costs 74480 Newton iterations against 70907 with the PULSE
clock (5 % more). No bench reruns a stopped run, and a stop fails its bench.

Two stops were left, both at ff_hot and both on the first step after the breakpoint at the
start of a rising CLK edge: the wake run at 34.000 us (reltol = 1e-4) and, after the changes of
Tolerance and cost, the 512-cycle run at x = -0.5 at 62.000 us. Cut to 63 us, that deck stops at
62.000 us in 76 CPU-seconds. The step that reached the edge was a 0.28 ns remainder after 20 ns
steps, and ngspice then starts the edge with a step of a tenth of the distance to the next
breakpoint, 0.1 ns. A collinear point a tenth of the way into each edge (0.1 ns, at a tenth of
the swing) makes that first step 10 ps. The same 63 us deck then runs to its end with no
change in cost (58650 Newton iterations), and so does a 40 us ff_hot deck with a 100 ns step cap
that had stopped 0.3 ns into a rising edge. Every paced clock carries that point.

The clean-clone CI run of commit f266e66 then stopped two runs, both with VREFP named:

- The modulator at ss_cold and x = 0 at 125.523 us, 23 ns after a CLK fall. Saved waveforms of
  the same deck cut to 125.6 us show where the phases are at ss_cold: P1E falls 2 ns after the
  fall, P1 at 14 ns, CKC rises at 15 ns, D settles at 20 ns, P2 rises from 18.5 to 28 ns and
  SELN switches at 24 ns. On the CLK rise P1 rises from 16 to 29.5 ns. The points ended at 21 ns,
  so the steps grew again (0.05, 0.11, 0.22, 0.44 and 0.89 ns) and the 1.78 ns step that
  followed, across P2 and the DAC selects, ran away. The deck cut to 130 us stops again at
  125.523 us in 224 CPU-seconds.
- The wake run at ff_hot at 58.000 us, on the breakpoint at the start of a CLK rise. The step
  from that accepted point failed at every size down to 2.5e-20 s, the run's last point took
  1313 Newton iterations, and no node was out of range at the point before. What made this solve
  run away was not found. Without the tail-current replica of the bench the deck stops at the
  same time, so the replica is not its cause.

The points now run every 2 ns for 30 ns after each edge, past the end of the slowest phase edge
at ss_cold. The ss_cold deck cut to 130 us then runs to its end in 128 CPU-seconds (141407
Newton iterations, 3.9 a timepoint, 281 timepoints a cycle), and the wake deck cut to 60 us ran
past 58 us (60111 iterations). A tenth point at 0.02 instead of 0.1 of the edge, with points to
20 ns, also ran the wake deck past 58 us (57660 iterations); since the cause of that stop is not
known, both runs show only that a change of the step sequence moves it, and the 30 ns window is
kept because it covers the ss_cold edges.

## Comparator latch buffers

The netlist had no inverters between the StrongARM and its NAND latch, although the notes above
said so, and the latch then loaded each output by a different amount for each stored bit
(3 to 4 mV of hysteresis). Each output now drives its own inverter, and the two inverters set a
NOR latch, which keeps D high when V2P > V2N and D = DB = 0 while HOLD is high. The comparator
bench decides +-1 mV and +-3 mV correctly after a decision of either sign at every corner, and
the smallest input decided correctly after an opposite 20 mV decision is 0.25 mV, the smallest
step tried (the old latch failed every opposite step up to 3 mV). A 20 mV decision takes 1.21,
1.65 and 0.98 ns from CKC rising at tt, ss_cold and ff_hot, well before the DAC selects switch.
The latch's high node now sits on two off NMOS in parallel, so the power-down current at ff_hot
rose from 39.3 to 46.6 nA (pd bench). The four devices bring rico_dsm to 239.

With the buffered latch and the paced clock, the ff_hot modulator run at x = 0 still stopped at
78.5096 us, 9.6 ns after a CLK fall, inside a decision. The regeneration of the StrongARM was
then faster than the steps could follow. A 20 fF MIM capacitor on each StrongARM output slows it,
and a 20 mV decision then takes 2.11, 3.13 and 1.71 ns from CKC rising at tt, ss_cold and ff_hot
(1 mV: 2.72, 4.46 and 2.26 ns), still well before the DAC selects switch about 15 ns after CKC.
The comparator and logic benches give the same decisions and phase timing as without the
capacitors.

## Tolerance and cost

A looser tolerance may be used only where the charge bench, the integrator steps and the
offset with no mismatch agree with reltol = 1e-4 within a tenth of their margins. The attempts,
each on the circuit of this change:

1. The paced clock removed the second run that the modulator bench made after a stop, which
   cost a whole run, at 5 % more iterations a run.
2. reltol = 1e-3 saved 29 % of the Newton iterations on a 60 us deck at tt (51106 against
   72416). The charge bench agreed: ratio error 0.0348, 0.1401 and 0.0265 % against 0.0391,
   0.1432 and 0.0302 % at tt, ss_cold and ff_hot, Vi steps within 1 uV and V2 steps within
   10 uV. The wake counter did not. In the release bench the loop was released 10.22 cycles after
   PD fell at tt and 2.21 cycles at ff_hot, against 9.22 and 9.21 at 1e-4, and the wake bench saw
   RDY 3.7 us after PD at tt and 1.7 us at ff_hot. The counter's master-slave stages are not
   resolved at that tolerance, so every deck that holds wake_ctrl stays at reltol = 1e-4.
   trtol = 20 stopped the 60 us deck at 26.006 us.
3. The wake bench ends after the hold and 256 decisions (275 us instead of 785 us), and judges
   the first 256 bits against the settled density (1 + x)/2. The 512-cycle modulator runs hold the
   loop's own density error at every corner.

4. The offset deck with phase_gen and dac_ctrl replaced by PWL phases with 1 ns edges, at the
   tt timing of phase_gen, took 26 to 29 CPU-seconds a seed against about 62, and read -0.200 mV
   with no mismatch against -0.277 mV. Under mismatch it failed: seed 3 read -0.132 mV against
   +1.789 mV with the logic in the deck (the logic placed after the analog blocks, so that both
   decks draw the same mismatch). The switches' charge depends on the real shape of the slow
   phase edges, and a PWL copy of those edges cost 110 to 120 CPU-seconds. The offset deck keeps
   the logic. The same PWL phases in the model's loop run halved its Newton iterations (86k to
   about 45k) and moved the fitted gains by about 0.3 %, but were not taken into this change.

5. The wake counter's miscount at reltol = 1e-3 came from its 1 fF latch nodes (see Wake
   counter). With 10 fF on each of them the counter counts right at every corner at 1e-3, and
   the rule then decides the tolerance. The charge bench and the offset deck with no mismatch,
   each run by hand from the decks of `signoff sim` with only the deck's tolerance changed, read:

   | Figure | reltol | tt | ss_cold | ff_hot |
   |---|---|---|---|---|
   | Ratio error | 1e-4 | 0.0386 % | 0.1394 % | 0.0304 % |
   | Ratio error | 5e-4 | 0.0391 % | 0.1349 % | 0.0259 % |
   | Ratio error | 1e-3 | 0.0349 % | 0.1323 % | 0.0267 % |
   | A tenth of the ratio row's margin | | 0.0161 % | 0.0061 % | 0.0170 % |
   | Offset, no mismatch, 32 cycles | 1e-4 | -0.239 mV | -0.253 mV | -0.160 mV |
   | Offset, no mismatch, 32 cycles | 5e-4 | -0.242 mV | -0.254 mV | -0.179 mV |

   At 1e-3 the ss_cold ratio error moves by 0.0071 %, more than a tenth of its margin, and so
   does reltol = 5e-4 with trtol = 14 or 20 (0.0070 and 0.0065 %). reltol = 5e-4 holds the rule
   at every corner, with the Vi steps within 1 uV and the V2 steps within 12 uV, so the
   modulator, wake and release runs use it ([spice] of signoff/modulator.toml). The decks that
   read microvolts or nanoamperes (charge, offset, pd, logic, comparator and the model's loop run)
   keep their own reltol = 1e-4. One 512-cycle run at tt and x = 0 took 512706 Newton iterations
   against 753768 at 1e-4 (456144 at 1e-3).
6. A 50 ns step cap saved 6 % of the iterations on 40 us decks at tt and ff_hot, and a 100 ns
   cap stopped the ff_hot deck at 29.0003 us, 0.3 ns into a rising CLK edge. The cap stays 20 ns.
7. Magic writes every gate finger as its own device, so the drawn ota had 71 MOS devices
   against 30 in its schematic. `make layout` now merges the fingers that share all four nets,
   width and length into one device with m set to their count (tcl/merge_fingers.tcl), keeping
   each net's total junction area and perimeter, and the configurations take that netlist as the
   ota's extraction. The ota has 34 devices, every Newton iteration of the whole modulator costs
   14 % less, and the amplifier and charge rows of the core read as before (gain 40.19, 42.38
   and 36.88 dB, ratio error 0.1394 % at ss_cold). The kit scales a device's threshold mismatch by
   1/sqrt(m W L), so the merged device has the spread of its separate fingers, but the seeds draw
   in another order, and each seed's offset differs from the one before the merge.
8. The offset and the model's loop runs were cut from 64 to 32 cycles. Refitting the 64-cycle
   traces of four offset seeds over their first 32 cycles moved the offsets by 0.004 to 0.05 mV,
   and the model's gains moved by less than 0.05 % and its intercepts by less than 15 uV.
9. The points to 30 ns after each edge (Why runs stop) added about 40 timepoints a cycle (305 to
   318 against 264 to 277) but cut the Newton iterations a timepoint from 3.53 to 3.71 to 3.43
   to 3.57, and each 512-cycle run took 483 to 531 CPU-seconds against 518 to 579 (CI of commits
   f266e66 and 62469a6).
10. Fewer clock points after each edge. Copies of the tt deck at x = +0.5, cut to 60 us and run
   by hand with ngspice, one thread each, with the points every 2 ns to 30 ns (as now), every
   3 ns to 30 ns, every 4 ns to 32 ns and every 5 ns to 30 ns, took 90.9, 91.5, 84.5 and
   85.5 CPU-seconds, with 16386, 14161, 13260 and 12397 accepted timepoints and 59355, 57196,
   53699 and 56632 Newton iterations. All four gave the same bits. Fewer points save steps but
   not iterations in proportion, since the solver takes larger, harder steps between them: the
   best, 4 ns, saves 7 % of a run at tt, and it was not tried at ss_cold and ff_hot, where the
   2 ns to 30 ns rule was found (Why runs stop). Not taken.
11. The points every 4 ns to 32 ns in the modulator bench alone, at every corner
   (`signoff sim signoff/modulator.toml modulator -j 9` on a copy of commit dd7227e with only the
   clock source changed). Eight of the nine 512-cycle runs stopped with 'timestep too small' at
   VREFP, 7 to 15 ns after a falling CLK edge: at 20.507, 244.507 and 20.507 us at ff_hot
   (x = -0.5, 0, +0.5), at 38.514, 119.514 and 256.515 us at ss_cold and at 310.511 and 250.511 us
   at tt (x = 0, +0.5), all beyond the 60 us of attempt 10. The ninth (tt, x = -0.5) was ended
   at 7 minutes, once the others had stopped. The points every 2 ns stay in every bench.
12. The offset deck at reltol = 5e-4 (`signoff sim signoff/modulator.toml offset --corner tt -j 8`
   on a copy of commit dd7227e with only the deck's .option line changed, against the same
   command on the commit itself). The 30 seeds took 782 CPU-seconds against 1033, 24 % less, and
   the mean and 3 sigma read -3.24 to +3.19 mV against -3.23 to +3.21 mV. Seed by seed the offset
   moved by up to 0.17 mV (seed 5: -0.516 against -0.351 mV; seed 20: 0.580 against 0.730 mV),
   more than a tenth of the row's 0.77 mV margin, where the offset with no mismatch had moved by
   0.003 mV (attempt 5). The offset deck stays at reltol = 1e-4.

The CPU-seconds of a run depend on how many runs share the machine. The 60 us deck of attempt
10 took 90.3 CPU-seconds alone, 90.9 with four runs at once and 98 to 109 (103 on average) with
eight at once on the 8-core machine of attempt 10. With -j 8, CI added about 14 % to every
figure against a 2-core machine that runs two at once; CI now runs at most four at once.

Over a whole sign-off run the share is larger. The clean-clone CI run of commit a9db672, with
-j 8, took 12214 CPU-seconds for the sign-off runs (128 for the core, 12086 for the modulator)
and 1893 s for the whole CI run. Eight of its nine 512-cycle runs started together and took 902
to 964 CPU-seconds each in 944 to 1012 s; the ninth, which ran beside the offset seeds only,
took 772. The 30 offset seeds took 1122 CPU-seconds and the three wake runs 1201. The CI run of
commit dd7227e on the same machine, with -j 4, took 747 to 778 CPU-seconds for each tt run
before that machine was shut down; the run did not finish and its log is lost. CI now runs at
most four at once.

CPU-seconds compare only on one machine. On the machine of an earlier session the three tt runs
took 536 to 542 CPU-seconds with three at once; on the machine of this change, with
`signoff sim signoff/modulator.toml modulator --corner tt -j 3` on commit dd7227e, they took
690, 695 and 710 CPU-seconds (307 to 311 timepoints a cycle, 3.40 to 3.41 Newton iterations a
timepoint, each run's 32-cycle loop run for the model 30 to 31 more), 2204 CPU-seconds for the
bench in 746 s.

The clean-clone CI run of commit 63197ac, with -j 4 and an empty HOME on that machine, took
10166 CPU-seconds for the sign-off runs (98 for the core, 10068 for the modulator) and 2602 s
for the whole CI run, and both configurations ended SIGNOFF PASS. Its nine 512-cycle runs took
694 to 758 CPU-seconds each (307 to 319 timepoints a cycle, 3.40 to 3.54 Newton iterations a
timepoint); ngspice reported 6814 CPU-seconds for the modulator bench with its loop runs, 1012
for the 30 offset seeds, 1054 for the three wake runs, 89 for the model's loop runs, 86 for the
logic and 17 for the comparator. The 10166 CPU-seconds miss the plan's 9000 and stay listed in
signoff/pending (sim_cost); on 2 cores they are at least 5083 s of CI's 120 minutes (worked
out, not run).

The clean-clone CI run of commit 4faa593, the same way on the same machine, took 10422
CPU-seconds for the sign-off runs (102 for the core, 10320 for the modulator) and 2675 s for the
whole CI run, both configurations SIGNOFF PASS. Its nine 512-cycle runs took 664 to 760
CPU-seconds each (307 to 319 timepoints a cycle, 3.41 to 3.54 Newton iterations a timepoint);
ngspice reported 6694 CPU-seconds for the modulator bench with its loop runs, 1040 for the offset
seeds, 1217 for the wake runs, 117 for the model's loop runs, 100 for the logic and 22 for the
comparator. Between the two runs the circuit changed only by the ota's second tracks; how much
of the difference of 256 CPU-seconds comes from them and how much from the spread between runs
on one machine was not separated.
The CI run of commit 1b191c7, which draws the same layout by a shorter route in
layout/core.tcl, read the same figures for every row and took 9941 CPU-seconds (109 for the
core, 9832 for the modulator; 512-cycle runs 666 to 730 CPU-seconds each) and 2564 s in all, so
runs of one circuit on one machine spread by at least 481 CPU-seconds.

The clean-clone CI run of commit 806c734, which changes only documents, ran on a slower
machine (8 cores, the same -j 4 and empty HOME). Every row read the same as in the run of
4faa593, and both configurations ended SIGNOFF PASS, but the sign-off runs took 13166 CPU-seconds (117 for the core, 13049 for the modulator) and 3393 s in all. Its nine
512-cycle runs took 875 to 1035 CPU-seconds each at the same work as before (307 to 319
timepoints a cycle, 3.41 to 3.54 Newton iterations a timepoint), so this machine takes about 30 %
more CPU time for each iteration. On 2 cores of this speed the sign-off runs would take at least
6583 s of CI's 7200 (worked out, not run).

The clean-clone CI run of commit 62469a6 took 7885 CPU-seconds for the sign-off runs of both
configurations (84 for the core, 7801 for the modulator; the nine 512-cycle runs 5167 of them),
against the plan's 9000, and 1250 s for the whole CI run on 8 cores. On 2 cores the sign-off
runs would take at least 3943 s (7885 CPU-seconds over 2 cores, worked out, not run) of the 120
minutes.

## Crossings with the paced clock

The 4.5 um P1 pull-up of phase_gen is back, since the stops that led to its removal came from the
PULSE clock. The logic, release and comparator benches were run at the four crossings of
benches/crossing_corners.toml with the paced clock and the buffered latch (`signoff sim` on the
circuit of this change). At ff, 1.32 V, -40 C the non-overlap is 5.75 ns (P1 to P2) and
6.04 ns (P2 to P1) against 5 ns, where it was 4.92 ns with the 3.5 um pull-up. The hold is 8.30
cycles and the first reference connection comes 9.21 to 9.22 cycles after PD falls at every
crossing, and the comparator decides 0.25 mV after an opposite decision at each of them. No run
stopped. The amp and charge benches were not run at the crossings in this change.

With the points to 30 ns, `make crossings` on the circuit of commit 62469a6 ran the amp, charge,
comparator, logic and release benches at the five corners of CROSSINGS in the Makefile (105 s
on 8 cores), and no run stopped. Every row was met: the non-overlap is 5.72 ns (P1 to P2) and
6.05 ns (P2 to P1) at ff_cold against 5 ns, P1E and P2E lead by 6.09 and 5.69 ns there, the
hold is 9.21 to 9.22 cycles, the comparator decides 0.25 mV after an opposite decision at each
corner, the CMFB phase margin is 62.9 deg at ff_cold, the gain 36.9 dB at ff_hot_wcs and the
charge ratio error at most 0.139 % (ss_cold).

## Break-before-make bit

The NOR latch after the StrongARM drove D and DB each from one side alone (D from qb and HOLD,
DB from q and HOLD). While a decision flipped the bit, the output that rose led the one that fell
by a gate delay, and while the StrongARM was undecided (both outputs low, so q = qb = 0) D and DB
stood high together. dac_ctrl then raised SELP and SELN at once whenever P2 was already high,
which ties each outer plate of Cs to VREFP and VREFN together. In release runs on the circuit of
commit 51cb7eb the first decision after a release was slow enough for that: SELP and SELN were
high together for 0.3 ns at tt and 4.6 ns at ss_cold (Model, Start). On the circuit of commit
eac5666 the same deck (release bench at tt, with D, DB, the selects and the StrongARM outputs
saved, by hand) met V2 at -63 uV at the first decision, which was complete 3 ns after CKC rose,
before P2; D and DB were both high for about 0.1 ns, and the selects never overlapped
(sel_both 9.2e-5 at tt and 1.0e-4 at ss_cold with the old latch).

The two output NORs now take three inputs each, the third being the other output (D from qb,
HOLD and DB; DB from q, HOLD and D), so D and DB form a second NOR latch. Each holds the other
low, so they switch break-before-make; an undecided StrongARM leaves q = qb = 0, which holds the
last bit rather than raising both; and HOLD still forces both low and releases them from the
preset state, D = 1. The two extra PMOS in series and two NMOS bring rico_dsm to 4 more devices.
The comparator bench prints d_both, the largest product of D and DB over VDD squared (above 0.25
only if both stand above half VDD at once), and the release bench prints sel_both, the same for
SELP and SELN over the 20 cycles after a release. At tt (`signoff sim ... comparator release
--corner tt`): d_both 0.0039 against 0.882 with the old latch, sel_both 9.5e-5, decisions after
20 mV and 1 mV in 2.36 and 2.97 ns from CKC rising against 2.11 and 2.72 ns, and 0.25 mV still
decided after an opposite decision. The planted fault d_both puts the old latch back and must
fail the d_both row; the release row alone could not catch it on this circuit.

With the second latch alone, the 512-cycle modulator runs at tt stopped with 'timestep too small'
at 11.514 us for x = +0.5 and x = -0.5 (x = 0 ran). In the first decision after the release the
SR latch flipped q and qb inside one 0.24 ns step: each three-input NOR loads q or qb with about
1.3 fF less gate than the two two-input NORs did before, so the latch regenerated faster than the
steps could follow. On the stopped deck, cut to 40 us and run by hand, 1, 2 and 5 fF on q and qb
each ran through. The comparator now carries 2 fF on each of q and qb, the load the old gates
gave (CQ and CQB, wire capacitors, no devices). With them (`signoff sim` on the circuit of this
change) the three tt modulator runs reached their end (536 to 542 CPU-seconds, 307 to 311
timepoints a cycle, density error at most 0.195 %FS), and the comparator and release benches
met their rows at tt, ss_cold and ff_hot: d_both 0.0041 to 0.0046, sel_both 9.2e-5 to 9.9e-5,
hold 9.214 to 9.224 cycles, 0.25 mV decided after an opposite decision, and the decisions after
20 mV and 1 mV took 2.47 and 3.08 ns at tt, 3.64 and 4.98 ns at ss_cold and 1.99 and 2.53 ns at
ff_hot from CKC rising.
