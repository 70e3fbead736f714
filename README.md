# rico-ddm: delta-sigma ADC macro for transceiver diagnostics

rico_dsm is the analog-to-digital converter hard macro of the digital-diagnostics monitor of an
optical-link transceiver, on IHP SG13G2. Between laser bursts it converts the received-power,
laser-bias, supply and temperature taps. It is a second-order, single-bit, discrete-time
delta-sigma modulator clocked at 1 MHz with an oversampling ratio of 128 (3.9 kHz band). Full
scale is ±0.5 V differential at a 0.6 V common mode, set by the 0.85 V and 0.35 V references.
The macro runs from 1.08 to 1.32 V over -40 to 85 C, sleeps in power-down and wakes up after a
fixed hold.

The loop has one amplifier. A passive switched-capacitor integrator, in which a 100 fF Cs shares
its charge into a 4 pF Ci (Cs/Ci = 1/40), is the first integrator. A switched-capacitor
integrator (Cs2 = 50 fF, Cf = 100 fF) around one inverter-based fully differential amplifier,
with stacked PMOS-over-NMOS input pairs in weak inversion and its own common-mode feedback, is
the second. The PMOS gates sit on the amplifier inputs at VCM. The NMOS gates sit at VREFN behind
600 fF level-shift capacitors, whose charge a 12.5 fF switched capacitor restores from VCM and
VREFN every cycle. The leak of the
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
| PD | digital input | high is power-down; hold it high until VDD is within its range |
| BIT | digital output | density of ones (1 + x)/2 for an input of x full scales, low while held |
| RDY | digital output | high while the loop runs |

After PD falls the loop is held for 8 CLK cycles; RDY then rises on a rising CLK edge, and the
first decision follows half a cycle later. BIT rises with RDY, half a cycle before the first
decision; after that it changes only shortly after each falling CLK edge and is stable from the
middle of the low half of CLK until the next falling edge. PD resets the wake-up counter: with PD
low during power-up the counter starts in whatever state the supply leaves it, the hold can be
cut short or skipped, and the first conversions can be wrong.

## Results

The figures below come from `signoff run signoff/modulator.toml -j 4` of commit 4faa593 in a
clean clone on 2026-12-25 (CI's script, with an empty HOME: 2675 s for the whole CI run on 8
cores with four runs at once, and 10422 CPU-seconds for the sign-off runs of both
configurations, 102 for the core and 10320 for the modulator). Both configurations end SIGNOFF
PASS. sc_int1 and ota are simulated from their extracted layouts, the other cells from their
schematics. `doc/datasheet.md` gives every row with its view.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Bit density error over 512 cycles, x = -0.5, 0, +0.5 | 1 %FS | 0.20, 0.20, 0.20 | 0.20, 0, 0 | 0.20, 0.20, 0 |
| Active power, x = -0.5, 0, +0.5 | 10 uW | 1.33, 1.34, 1.33 uW | | |
| Input offset, mean and 3 sigma, 30 seeds | 4 mV | -3.16 to +3.39 mV | | |
| Amplifier DC gain | 36 dB | 40.2 dB | 42.4 dB | 36.9 dB |
| Phase margin, differential loop | 60 deg | 98.7 deg | 97.1 deg | 101.4 deg |
| Phase margin, CMFB loop | 60 deg | 72.5 deg | 78.9 deg | 70.0 deg |
| gm/Id of the NMOS and PMOS input pairs | 20 per volt | 25.9, 30.3 | 33.3, 39.4 | 21.6, 25.0 |
| Power-down current | 100 nA | | | 45.7 nA |
| Wake-up time | 20 us | 9.2 us | 9.2 us | 9.2 us |
| Density step after wake-up | 1 %FS | 0 | 0 | 0 |
| Input to reference charge weight, error | 0.2 % | 0.026 % | 0.107 % | 0.013 % |
| Cycles from PD falling to the first reference connection | 8 to 10 | 9.22 | 9.22 | 9.21 |
| Non-overlap of P1 and P2, both ways | 5 to 30 ns | 8.6, 9.1 ns | 10.3, 10.9 ns | 7.5, 7.9 ns |
| Smallest input decided after the opposite decision | 1 mV | 0.25 mV | 0.25 mV | 0.25 mV |
| D and DB both high, largest product over VDD squared | 0.25 | 0.0041 | 0.0045 | 0.0046 |
| SELP and SELN both high after a release, largest product over VDD squared | 0.25 | 0.00009 | 0.00010 | 0.00009 |
| SNDR at -6 dBFS, model | 48 dB | 57.7 dB | 58.4 dB | 56.9 dB |
| Model against transistor density, x = -0.5, 0, +0.5 | 0.5 %FS | 0.20, 0.20, 0.20 %FS | 0.20, 0, 0 %FS | 0.20, 0.20, 0 %FS |
| Decimator testbench failures, unknown outputs after reset | 0 | 0, 0 | | |
| Decimator setup and hold slack, routing violations | 0 ns, 0 | 241 ns, 0.096 ns, 0 | | |

Every run of every bench reached its end at every corner. Every bench drives CLK from a PWL
source with a point a tenth into each edge and points every 2 ns for 30 ns after it, and no
bench reruns a stopped run (design notes, Why runs stop). The SNDR stretch of 54 dB is met. The
offset stretch of 2 mV is missed and printed; it is listed in `signoff/pending`, which CI prints,
with the sign-off runs' 9941 to 13166 CPU-seconds on two machines (CI runs of commits 1b191c7
and 806c734) against the plan's 9000, the device count of the plan's simulation budget and the
repairs of the design review not done yet. The planted faults (the loop released as PD falls, D
and DB taken from the latch alone, the DAC's sense reversed, valid raised one word early) are
each caught by their row.

## Using it

You need the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with the kit's OSDI models, Magic,
Netgen, KLayout, Tcl, make, Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under `FLOW_HOME`. The plots of
the datasheet need Python with NumPy and Matplotlib, and the layout plot the klayout module. Sign-off uses `signoff`, the sign-off command installed on the project's machines. It
is a tool the project needs, not part of it, and only a run whose last line reads SIGNOFF PASS
is signed off; SIGNOFF OPEN means that every miss is on the list in `signoff/pending`. Every
target that simulates also draws the core first, and make stops at once with one line if
`PDK_ROOT` (or `FLOW_HOME` for `make decim`) is not set.

| Command | What it does |
|---|---|
| `make layout` | draws the core (sc_int1 and ota) with Magic into `build/layout`, and merges the parallel fingers of the extracted ota into `build/merged` |
| `make core` | DRC, LVS and extraction of the core, the amplifier and charge rows on its extracted netlists, and the layout fault |
| `make typ` | the whole modulator on transistors for 512 cycles at -0.5, 0 and +0.5 FS, typical corner |
| `make test` | the known-answer tests of the measurement scripts |
| `make corners` | the same modulator run at every corner |
| `make mc` | the offset bench over 30 fixed seeds |
| `make wake` | the wake-up bench at every corner |
| `make model` | the block runs, the fitted real-number model over 2^16 cycles and its SNDR at every corner |
| `make decim` | the decimator's self-checking testbench, then its place and route in the kit's OpenROAD flow |
| `make crossings` | the shortest bench of each block at the crossings of the supply, temperature and passive ranges, outside CI |
| `make signoff` | `signoff run` on the whole modulator configuration; CI runs it and the core's |

`make netlist` writes the netlists of the xschem leaf cells into `build/netlist`. The top level,
`spice/rico_dsm.spice`, is written by hand. The benches are in `benches/`: plain ngspice decks,
the Tcl command bench of the whole modulator, and Tcl post-processing scripts that use the
measurement procedures in `tcl/`. The real-number model is in `model/`, the decimator in `rtl/`
and its flow settings in `flow/`. `layout/core.tcl` draws the core; the other cells are
simulated from their schematics.

## Core layout

The core, sc_int1 and ota, is drawn by `layout/core.tcl`, one Magic script that places the kit's
devices and wires them by hand. `make layout` writes `build/layout/sc_int1.gds` and
`build/layout/ota.gds`, and `signoff/core.toml` judges them with the kit's KLayout DRC deck,
netgen LVS and Magic's capacitance extraction. Every bench of both configurations then
simulates the two cells from their extracted netlists, the ota's with its parallel fingers merged. `doc/core_layout.png` shows the layout.

In sc_int1, Ci+ and Ci- take whole columns of 8.11 um MIM units in the order abba abba abba,
Cs+ and Cs- sit at the centre, and a ring of units surrounds the array. Eight units of the
ring's bottom row decouple VREFP and VREFN, and the rest are dummies on VSS. In ota, both input
pairs are interleaved in common centroid with dummies, and the cell is mirrored about its
vertical centre line. Where one net of a pair runs beside a shared net (AIP beside VBN, V2P beside
the tails), a second track of the shared net runs beside the other net of the pair.

| Cell | Size | Area | Wiring capacitance |
|---|---|---|---|
| sc_int1 | 147.1 x 127.5 um | 18766 um2 | 374 fF |
| ota | 76.0 x 61.2 um | 4650 um2 | 296 fF |

The wiring capacitance is the sum of the capacitors in Magic's extraction of each cell in the
same CI run. The rows on the extracted core, from the clean-clone CI run of commit 4faa593
(`signoff run signoff/core.toml`, SIGNOFF PASS):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Amplifier DC gain | 36 dB | 40.2 dB | 42.4 dB | 36.9 dB |
| Phase margin, differential loop | 60 deg | 98.7 deg | 97.1 deg | 101.4 deg |
| Phase margin, CMFB loop | 60 deg | 72.5 deg | 78.9 deg | 70.0 deg |
| Input to reference charge weight, error | 0.2 % | 0.026 % | 0.107 % | 0.013 % |

DRC and LVS pass with no error on both cells, and the planted layout fault (one Ci- unit
strapped to the Ci+ side) fails LVS of sc_int1 as it must.

## Decimator

rico_decim is a sinc3 decimator that turns the bit stream into 22-bit words at 1/128 of the
clock rate (7.8125 kS/s at 1 MHz). It samples BIT on every rising edge of its clock.

| Port | Direction | Function |
|---|---|---|
| clk | input | modulator clock, 1 MHz |
| rst_n | input | asynchronous reset, active low |
| rdy | input | RDY of the macro, synchronised by two flip-flops |
| bit | input | modulator bit (an escaped name in SystemVerilog) |
| data[21:0] | output | result in two's complement, x times 2^20 for an input of x full scales |
| valid | output | high while data holds a settled word |

All ones reads +1048576 and all zeros -1048576. The first two words after the synchronised rdy
rises are not settled and are not published. valid is a level: it rises on the edge that ends
the third word and stays high while rdy stays high, and data changes only at the end of each
word. While the synchronised rdy is low the integrators, combs, word count, data and valid are
cleared, so the first valid word after a sleep holds only bits of the new burst.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the tests that cover
  them.
- `doc/design_notes.md`: the failures met during the design, with their causes and fixes.
- `doc/datasheet.md`: every row with its figure at each corner, the view and the run.
