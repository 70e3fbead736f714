# rico-ddm: delta-sigma ADC macro for transceiver diagnostics

rico_dsm is the analog-to-digital converter hard macro of the digital-diagnostics monitor of an
optical-link transceiver, on IHP SG13G2. Between laser bursts it converts the received-power,
laser-bias, supply and temperature taps. It is a second-order, single-bit, discrete-time
delta-sigma modulator clocked at 1 MHz with an oversampling ratio of 128 (3.9 kHz band). Full
scale is ±0.5 V differential at a 0.6 V common mode, set by the 0.85 V and 0.35 V references.
The macro runs from 1.08 to 1.32 V over -40 to 85 C, sleeps in power-down and wakes up after a
fixed hold.

The loop has one amplifier. A passive switched-capacitor integrator, in which a 50 fF Cs shares
its charge into a 2 pF Ci (Cs/Ci = 1/40), is the first integrator. A switched-capacitor
integrator around one inverter-based fully differential amplifier, with stacked PMOS-over-NMOS
input pairs in weak inversion and its own common-mode feedback, is the second. The leak of the
passive integrator damps the loop, so one feedback path to the first integrator is enough.

```
          VREFP VREFN VCM                      VCM
            |     |    |                        |
 INP --->+--------------+   VIP   +---------+  AIP   +-----------+  V2P  +------------+
         |   sc_int1    |-------->| sc_int2 |------->|  ota with |------>| comparator |--+--> BIT
 INN --->|  Cs, Ci, DAC |   VIN   | Cs2, Cf |  AIN   |   CMFB    |  V2N  | + SR latch |  |
         +--------------+-------->+---------+<-------+-----------+------>+------------+  |
               ^                                          ^ VBN                          |
               +-------- SELP SELN <-- dac_ctrl <----------------------------------------+ D, DB
 CLK --> wake_ctrl --> RUN --> phase_gen --> P1 P1E P2 P2E CKC          IBIAS --> bias --> VBN
 PD ---> wake_ctrl, bias, ota          HOLD --> sc_int1, sc_int2, comparator     RUN --> RDY pin
```

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog input | 0.6 V ± 0.25 V each, ±0.5 V differential full scale |
| VREFP, VREFN | reference | 0.85 V, 0.35 V |
| VCM | reference | 0.6 V |
| IBIAS | current input | 100 nA into the macro, cut in power-down |
| CLK | digital input | 1 MHz clock, phase 1 while high |
| PD | digital input | high is power-down |
| BIT | digital output | density of ones (1 + x)/2 for an input of x full scales, low while held |
| RDY | digital output | high while the loop runs |

BIT changes shortly after each falling CLK edge and is stable from the middle of the low half of
CLK until the next falling edge. After PD falls the loop is held for 8 CLK cycles; RDY then rises
on a rising CLK edge, and the first decision follows half a cycle later.

## Results

The figures below come from the sign-off run (`signoff run signoff/modulator.toml`, 8 cores)
of commit 6b3d7f6 in a clean clone on 2026-12-23, on the schematic netlists. Its modulator bench
still computed the density error at x = 0 with an integer division and rejected an operating
point found by source stepping. After both were fixed (commit f331abc), `signoff sim` of the
modulator bench gave 0 %FS at tt and x = 0 and 0.195 %FS at ff_hot and x = -0.5; the other x = 0
errors below were taken from the densities that the sign-off run printed (0.50000 at every
corner that finished). The wake-up rows come from `signoff sim signoff/modulator.toml wake` on
commit 6b3d7f6.

| Row | Limit | Result | Where |
|---|---|---|---|
| Bit density error over 512 cycles, x = -0.5, 0, +0.5 | 1 %FS | 0.000, 0.000, 0.000 %FS | tt |
| Bit density error, other corners | 1 %FS | 0.195, 0.000, not measured (ngspice stopped at 294.5 us) %FS | ss_cold |
| | | 0.195, 0.000, 0.000 %FS | ff_hot |
| Active power, x = -0.5, 0, +0.5 | 10 uW | 1.31, 1.33, 1.31 uW | tt |
| Input offset, mean and 3 sigma, 30 seeds | 4 mV | -4.49 to +4.39 mV over 29 seeds, sigma 1.48 mV (missed, and seed 13 stopped at its operating point) | tt |
| Amplifier DC gain | 36 dB | 44.9, 46.4, 41.9 dB | tt, ss_cold, ff_hot |
| Phase margin, differential loop | 60 deg | 119, 114, 130 deg | tt, ss_cold, ff_hot |
| Phase margin, CMFB loop | 60 deg | 69, 78, 65 deg | tt, ss_cold, ff_hot |
| Tail voltages, NMOS and PMOS | 60 mV (review) | 246/298, 210/81, 281/521 mV | tt, ss_cold, ff_hot |
| Power-down current | 100 nA | 88.9 nA | ff_hot |
| Wake-up time | 20 us | 8.2, not measured (ngspice stopped at 143.5 us), 8.2 us | tt, ss_cold, ff_hot |
| Density step after wake-up | 1 %FS | 0.098, not measured, 0.39 %FS | tt, ss_cold, ff_hot |
| Input to reference charge weight, error | 0.2 % | 0.008, not measured, 0.012 % | tt, ss_cold, ff_hot |
| SNDR, model | 48 dB | not built | |
| Model against transistors | 0.5 %FS | not built | |

The open items, with their reasons, are listed in `signoff/pending`; CI prints that list. One
512-cycle run of the whole modulator takes 23 to 24 CPU-minutes (cpu_s of the run above), six
times the 4 minutes planned, and the whole CI run takes over an hour on 8 cores.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with the kit's OSDI models, Tcl
and make. Sign-off uses `signoff`, the sign-off command installed on the project's machines. It
is a tool the project needs, not part of it, and only a run whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every miss is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | the whole modulator on transistors for 512 cycles at -0.5, 0 and +0.5 FS, typical corner |
| `make test` | the known-answer tests of the measurement scripts |
| `make corners` | the same modulator run at every corner |
| `make mc` | the offset bench over 30 fixed seeds |
| `make wake` | the wake-up bench at every corner |
| `make signoff` | `signoff run` on the whole configuration, as CI does |

`make netlist` writes the netlists of the xschem leaf cells into `build/netlist`. The top level,
`spice/rico_dsm.spice`, is written by hand. The benches are in `benches/`: plain ngspice decks,
the Tcl command bench of the whole modulator, and Tcl post-processing scripts that use the
measurement procedures in `tcl/`.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the tests that cover
  them.
- `doc/design_notes.md`: the failures met during the design, with their causes and fixes.
