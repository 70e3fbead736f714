# rico_dsm datasheet

rico_dsm is a second-order, single-bit, discrete-time delta-sigma modulator on IHP SG13G2 for the
diagnostics monitor of an optical transceiver. It runs at 1 MHz with an oversampling ratio of
128, so its band is 3.9 kHz, and it draws about 1.3 uW. A passive switched-capacitor integrator
(Cs = 100 fF into Ci = 4 pF) is followed by one switched-capacitor integrator (Cs2 = 50 fF,
Cf = 100 fF) around an inverter-based fully differential amplifier, a StrongARM comparator and a
one-bit DAC on the input capacitor. rico_decim, a sinc3 decimator by 128, turns the bit stream
into 22-bit words.

## Pins

| Pin | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog input | 0.6 V ± 0.25 V each, ±0.5 V differential full scale |
| VREFP, VREFN | reference | 0.85 V, 0.35 V |
| VCM | reference | 0.6 V |
| IBIAS | current input | 100 nA into the macro, cut in power-down |
| CLK | digital input | 1 MHz, phase 1 while high |
| PD | digital input | high is power-down; hold it high until VDD is within its range |
| BIT | digital output | density of ones (1 + x)/2 for an input of x full scales, low while held |
| RDY | digital output | high while the loop runs |

## Timing

Phase 1 follows CLK high and phase 2 CLK low, with non-overlap gaps of 6.4 to 10.3 ns over the
corners and early phases that open 6.8 to 12.0 ns ahead of the late ones. The comparator
decides at the start of phase 2. BIT rises with RDY, half a cycle before the first decision;
after that it changes only a few nanoseconds after each falling CLK edge and is stable from the
middle of the low half of CLK to the next falling edge, so you can sample it on the rising edge,
as rico_decim does. rico_decim clears its filter until its synchronised RDY is high, two rising
edges after RDY, so no bit from before the first decision reaches its words.

PD resets the wake-up counter: with PD low during power-up the counter starts in whatever state
the supply leaves it, the hold can be cut short or skipped, and the first conversions can be
wrong.

## Modes

| Mode | Entered by | Behaviour |
|---|---|---|
| Run | RDY high | one decision a cycle on BIT |
| Power-down | PD high | IBIAS path open, every bias gate at its off rail, clocks stopped, BIT and RDY low |
| Wake-up | PD falling | loop held for 8 to 9 cycles, to the ninth rising CLK edge after PD falls, with Ci, Cf and the amplifier nodes parked on VCM, then RDY rises on that edge and the first decision follows half a cycle later |

## Figures

The figures come from `signoff run signoff/modulator.toml -j 4` of commit 4faa593 in a clean
clone (CI's script, 2675 s for the whole CI run on 8 cores, SIGNOFF PASS). sc_int1 and ota are
simulated from their extracted layouts (view: extracted), the other cells from their
schematics. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow passives) and ff_hot
(1.32 V, 85 C, fast passives).

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| Bit density error over 512 cycles, x = -0.5, 0, +0.5 | 1 %FS | 0.20, 0.20, 0.20 | 0.20, 0, 0 | 0.20, 0.20, 0 | extracted |
| Active power, x = -0.5, 0, +0.5 | 10 uW | 1.33, 1.34, 1.33 uW | | | extracted |
| Input offset, mean and 3 sigma, 30 seeds | 4 mV | -3.16 to +3.39 mV | | | extracted |
| Amplifier DC gain | 36 dB | 40.2 dB | 42.4 dB | 36.9 dB | extracted |
| Phase margin, differential loop | 60 deg | 98.7 deg | 97.1 deg | 101.4 deg | extracted |
| Phase margin, CMFB loop | 60 deg | 72.5 deg | 78.9 deg | 70.0 deg | extracted |
| Power-down current | 100 nA | | | 45.7 nA | extracted |
| Wake-up time from PD falling | 20 us | 9.2 us | 9.2 us | 9.2 us | extracted |
| First 256-bit density after wake-up against the settled density | 1 %FS | 0 | 0 | 0 | extracted |
| SNDR in 3.9 kHz at -6 dBFS and 1007 Hz | 48 dB | 57.7 dB | 58.4 dB | 56.9 dB | model |
| Model against transistor density, x = -0.5, 0, +0.5 | 0.5 %FS | 0.20, 0.20, 0.20 %FS | 0.20, 0, 0 %FS | 0.20, 0.20, 0 %FS | model and extracted |
| Decimator testbench failures and unknown outputs after reset | 0 | 0 and 0 | | | RTL |
| Decimator setup and hold slack, slow and fast corners, 5 % derate | 0 ns | 241 ns and 0.096 ns | | | routed |
| Decimator routing violations | 0 | 0 | | | routed |

The project's own rows hold: the input to reference charge weight error is 0.026, 0.107 and
0.013 % (limit 0.2 %), gm/Id of the NMOS and PMOS input pairs is 25.9 and 30.3, 33.3 and 39.4,
21.6 and 25.0 per volt (limit 20), the first reference connects 9.21 to 9.22 cycles after PD
falls 0.3 us after a rising CLK edge (8 to 10), the comparator decides 0.25 mV correctly after
an opposite decision at every corner (1 mV), D and DB never stand above half VDD together
(largest product over VDD squared 0.0041 to 0.0046, limit 0.25), and neither do SELP and SELN
after a release (at most 0.0001).
Every run reached its end at every corner. The SNDR stretch of 54 dB is met (56.9 dB at ff_hot).
The offset stretch of 2 mV is missed (-3.16 to +3.39 mV) and listed in `signoff/pending`. The
core's layout and its own rows are in the README (Core layout).

The noise of the clocked circuit is an estimate, not a measurement, because ngspice has no
periodic noise analysis: kT/C of Cs and Cs2 at both sampling events, the part of the amplifier's
noise that Cs2 keeps when phase 1 ends, from a .noise run, and the amplifier's flicker noise and
the restore capacitor's kT/C, which nothing cancels, referred to the input through the loop. In
band at the input they come to 120, 110 and 135 uV at tt, ss_cold and ff_hot (design notes,
Noise estimate). The estimate enters the model as seeded Gaussian sequences, and without it the
model reads 59.6 dB at tt.

## Plots

Each plot is written by `python3 doc/plots.py` from the sign-off run of commit 4faa593, which the PNG
names in its metadata.

![Model spectrum at tt](spectrum.png)

![Bit density error against input](density.png)

![Wake-up at tt](wake.png)
