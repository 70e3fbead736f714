* rico_dsm amplifier loop gain
.include ../build/netlist/ota.spice
.include ../build/netlist/bias.spice

* feed supplies and references
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vpd pd 0 0
vrefn vrefn_pin 0 {vrefn}
rrefn vrefn_pin vrefn 1k

* park the clocks in phase 1
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}

* source IBIAS from a supply that stops at VDD
vib vib 0 {vdd}
bib vib ibias i = {ibias}*max(0, min(1, (v(vib)-v(ibias))/0.05))

xbias ibias pd vbn vddb vss bias
xdut aip ain v2p v2n vcm vrefn vbn pd p1 p1b p2 p2b hold holdb vdda vss ota

* load with sc_int2 in phase 1
* Cs2 = 50 fF and Cf = 100 fF at 1.5 fF/um2 plus 40 aF/um of edge
xcsp aip vcm cap_cmim w=4.03e-6 l=4.03e-6 m=2
xcsn ain vcm cap_cmim w=4.03e-6 l=4.03e-6 m=2
xcfp fbn aip cap_cmim w=5.72e-6 l=5.72e-6 m=2
xcfn fbp ain cap_cmim w=5.72e-6 l=5.72e-6 m=2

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

* hold the NMOS gates at their restored level for DC only
* The restore keeps each gate a fixed VCM - VREFN below its input, so the tie follows the input.
vshp aip shp {vcm-vrefn}
vshn ain shn {vcm-vrefn}
lgnp xdut.gnp shp 1e12
lgnn xdut.gnn shn 1e12

* model the switched restore cap (12.5 fF at 1 MHz) as its 80 MOhm equivalent
* Without it, gate leakage against the level-shift cap sets the NMOS gate below a few kHz.
rrsp xdut.gnp shp 80e6
rrsn xdut.gnn shn 80e6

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

* copy the tail and one device of each pair for their operating points
* The drawn ota has renumbered devices, so replicas driven by the nodes' voltages stand in for probes.
egtail rgtail 0 vbn 0 1
edtail rdtail 0 xdut.ntail 0 1
xrtail rdtail rgtail 0 0 sg13_lv_nmos w=5u l=4u ng=5 m=1
egn rgn 0 xdut.gnp 0 1
edn rdn 0 v2n 0 1
esn rsn 0 xdut.ntail 0 1
xrn rdn rgn rsn 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
egp rgp 0 aip 0 1
edp rdp 0 v2n 0 1
esp rsp 0 xdut.ptail 0 1
xrp rdp rgp rsp rsp sg13_lv_pmos w=20u l=1u ng=4 m=1

.control
echo "running operating point"
op
let vtail_n_mv = 1000*v(xdut.ntail)
let vtail_p_mv = 1000*(v(vdda)-v(xdut.ptail))
let vocm_err_mv = 1000*((v(v2p)+v(v2n))/2-v(vcm))
let iota_ua = -1e6*i(vdda)
let ibias_ua = -1e6*(i(vddb)+i(vib))
let vgn_op = v(xdut.gnp)
let itail_op = 1e6*@n.xrtail.nsg13_lv_nmos[ids]
let gm_id_n_op = @n.xrn.nsg13_lv_nmos[gm]/@n.xrn.nsg13_lv_nmos[ids]
let gm_id_p_op = @n.xrp.nsg13_lv_pmos[gm]/abs(@n.xrp.nsg13_lv_pmos[ids])
let vds_n_op = v(v2n)-v(xdut.ntail)
let vsd_p_op = v(xdut.ptail)-v(v2n)
let vout_diff_op = v(v2p)-v(v2n)

echo "running differential loop, voltage injection"
alter @vzn[acmag] = 1
alter @vzp[acmag] = 1
alter @vzp[acphase] = 180
ac dec 20 1 1e10
let tv = -(v(v2n)-v(v2p))/(v(xn)-v(xp))
let avd = (v(v2p)-v(v2n))/(v(aip)-v(ain))
let gain_db = -999
meas ac gain_db find vdb(avd) at=10
let gain_mid_db = -999
meas ac gain_mid_db find vdb(avd) at=1e5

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
let gain_mid = ac1.gain_mid_db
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
let vgn = op1.vgn_op
let itail = op1.itail_op
let gm_id_n = op1.gm_id_n_op
let gm_id_p = op1.gm_id_p_op
let vds_n = 1000*op1.vds_n_op
let vsd_p = 1000*op1.vsd_p_op

* refer the open-loop output offset to the input through the DC gain
let vos = 1000*op1.vout_diff_op/10^(gain/20)
echo "gain_db = $&gain"
echo "gain_mid_db = $&gain_mid"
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
echo "vgn_v = $&vgn"
echo "itail_ua = $&itail"
echo "gm_id_n = $&gm_id_n"
echo "gm_id_p = $&gm_id_p"
echo "vds_n_mv = $&vds_n"
echo "vsd_p_mv = $&vsd_p"
echo "vos_mv = $&vos"
.endc
