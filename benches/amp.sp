* rico_dsm amplifier loop gain
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice

* feed supplies and references
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vpd pd 0 0

* source IBIAS from a supply that stops at VDD
vib vib 0 {vdd}
bib vib ibias i = {ibias}*max(0, min(1, (v(vib)-v(ibias))/0.05))

xbias ibias pd vbn vddb vss bias
xdut aip ain v2p v2n vcm vbn pd vdda vss ota

* load with sc_int2 in phase 1
xcsp aip vcm cap_cmim w=2.83e-6 l=2.83e-6 m=1
xcsn ain vcm cap_cmim w=2.83e-6 l=2.83e-6 m=1
xcfp fbn aip cap_cmim w=4.03e-6 l=4.03e-6 m=1
xcfn fbp ain cap_cmim w=4.03e-6 l=4.03e-6 m=1

* add comparator inputs and wiring
ccmpp v2p 0 10f
ccmpn v2n 0 10f
xwirep v2p 0 cparasitic c=5f
xwiren v2n 0 cparasitic c=5f
xwireip aip 0 cparasitic c=3f
xwirein ain 0 cparasitic c=3f

* hold the inputs at VCM for DC only
* An inductor is used because a large resistor lets gate leakage (tens of pA) pull the inputs off VCM.
ldcp aip vcm 1e12
ldcn ain vcm 1e12

* break the feedback wires for Tian's injection
vzn xn v2n dc 0 ac 0
vzp xp v2p dc 0 ac 0
vmn xn fbn 0
vmp xp fbp 0
izn 0 xn dc 0 ac 0
izp 0 xp dc 0 ac 0

* probe the CMFB loop at the tail gate
* The loop is closed inside the ota, so its gain comes from the tail-gate impedance with the
* loop working and with the outputs shorted to ground (Blackman), T = Zdead/Zclosed - 1.
icm 0 xdut.cmfb dc 0 ac 0
cdeadp v2p 0 1e-21
cdeadn v2n 0 1e-21

.control
echo "running operating point"
op
let vtail_n_mv = 1000*v(xdut.ntail)
let vtail_p_mv = 1000*(v(vdda)-v(xdut.ptail))
let vocm_err_mv = 1000*((v(v2p)+v(v2n))/2-v(vcm))
let iota_ua = -1e6*i(vdda)
let ibias_ua = -1e6*(i(vddb)+i(vib))

echo "running differential loop, voltage injection"
alter @vzn[acmag] = 1
alter @vzp[acmag] = 1
alter @vzp[acphase] = 180
ac dec 20 1 1e10
let tv = -(v(v2n)-v(v2p))/(v(xn)-v(xp))
let avd = (v(v2p)-v(v2n))/(v(aip)-v(ain))
let gain_db = -999
meas ac gain_db find vdb(avd) at=10

echo "running differential loop, current injection"
alter @vzn[acmag] = 0
alter @vzp[acmag] = 0
alter @izn[acmag] = 1
alter @izp[acmag] = 1
alter @izp[acphase] = 180
ac dec 20 1 1e10
let ti = (i(vzn)-i(vzp))/(i(vmn)-i(vmp))
let tdm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let ph_dm = -999
meas ac ph_dm find tdm_ph when tdm_db=0 fall=last
let fu_dm = -999
meas ac fu_dm when tdm_db=0 fall=last
let tdm_peak = vecmax(tdm_db)

echo "running CMFB loop, closed"
alter @izn[acmag] = 0
alter @izp[acmag] = 0
alter @icm[acmag] = 1
ac dec 20 1 1e10
let zclosed = v(xdut.cmfb)

echo "running CMFB loop, outputs shorted"
alter cdeadp = 1
alter cdeadn = 1
ac dec 20 1 1e10
let tcm = v(xdut.cmfb)/ac3.zclosed - 1
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let ph_cm = -999
meas ac ph_cm find tcm_ph when tcm_db=0 fall=last
let fu_cm = -999
meas ac fu_cm when tcm_db=0 fall=last
let tcm_dc = tcm_db[0]

* collect the figures, keeping failed measures visible
let gain = ac1.gain_db
let pm_dm = -999
if ac2.ph_dm > -900
  let pm_dm = 180 + ac2.ph_dm
end
let pm_cm = -999
if ph_cm > -900
  let pm_cm = 180 + ph_cm
end
let fu_dm_mhz = ac2.fu_dm/1e6
let fu_cm_mhz = fu_cm/1e6
let tdm_peak_db = ac2.tdm_peak
let vtail_n = op1.vtail_n_mv
let vtail_p = op1.vtail_p_mv
let vocm_err = op1.vocm_err_mv
let iota = op1.iota_ua
let ibias = op1.ibias_ua
echo "gain_db = $&gain"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "vtail_n_mv = $&vtail_n"
echo "vtail_p_mv = $&vtail_p"
echo "vocm_err_mv = $&vocm_err"
echo "loop_dm_peak_db = $&tdm_peak_db"
echo "fu_dm_mhz = $&fu_dm_mhz"
echo "loop_cm_dc_db = $&tcm_dc"
echo "fu_cm_mhz = $&fu_cm_mhz"
echo "iota_ua = $&iota"
echo "ibias_ua = $&ibias"
.endc
