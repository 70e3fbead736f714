* rico_dsm second-order delta-sigma modulator

.subckt rico_dsm VDD VSS INP INN VREFP VREFN VCM IBIAS CLK PD BIT RDY

* power-down and clocking
xwake CLK PD RUN HOLD VDD VSS wake_ctrl
xphase CLK RUN P1 P1B P1E P1EB P2 P2B P2E P2EB CKC VDD VSS phase_gen

* bias and amplifier; the amplifier inputs rest at VCM as well
xbias IBIAS PD VBN VDD VSS bias
xota AIP AIN V2P V2N VCM VREFN VBN PD P1 P1B P2 P2B HOLD RUN VDD VSS ota

* passive first integrator, active second integrator; RUN is the complement of HOLD
xint1 INP INN VREFP VREFN VCM VIP VIN SELP SELPB SELN SELNB P1 P1B P1E P1EB P2E P2EB HOLD RUN VDD VSS sc_int1
xint2 VIP VIN AIP AIN V2P V2N VCM P1 P1B P1E P1EB P2 P2B P2E P2EB HOLD RUN VDD VSS sc_int2

* quantizer and DAC control
xcmp V2P V2N CKC HOLD D DB VDD VSS comparator
xdac D DB P2 SELP SELPB SELN SELNB VDD VSS dac_ctrl

* pin buffers
xbit1 D BITB VDD VSS inv
xbit2 BITB BIT VDD VSS inv
xrdy HOLD RDY VDD VSS inv

* top-level routing loads
xw1 P1 VSS cparasitic c=5f
xw2 P2 VSS cparasitic c=5f
xw3 P1E VSS cparasitic c=5f
xw4 P2E VSS cparasitic c=5f
xw5 HOLD VSS cparasitic c=8f
xw6 SELP VSS cparasitic c=3f
xw7 SELN VSS cparasitic c=3f
xw8 VREFP VSS cparasitic c=10f
xw9 VREFN VSS cparasitic c=10f
xw10 VCM VSS cparasitic c=15f
xw11 INP VSS cparasitic c=10f
xw12 INN VSS cparasitic c=10f

.ends rico_dsm
