* aqc24 DC power, V(iref) and every HBT's Vce, at the end of a transient from the operating point
.include ../spice/aqc24.spice
.include fixture.sp

.tran 0.1n 200n

.meas tran pdc_mw find par('-1000*v(supply)*i(vsupply)') at=200n
.meas tran isupply_ma find par('-1000*i(vsupply)') at=200n
* headroom left to the host is vdd less this
.meas tran v_iref_v find v(iref) at=200n

* divider
.meas tran vce_q1 find par('v(xdut.c1)-v(xdut.e1)') at=200n
.meas tran vce_q2 find par('v(xdut.na)-v(xdut.e2)') at=200n
.meas tran vce_q3 find par('v(xdut.nb)-v(xdut.e3)') at=200n

* combiner
.meas tran vce_q4 find par('v(xdut.x4)-v(xdut.e4)') at=200n
.meas tran vce_q5 find par('v(xdut.x5)-v(xdut.e5)') at=200n
.meas tran vce_q6 find par('v(xdut.c6)-v(xdut.x4)') at=200n
.meas tran vce_q7 find par('v(xdut.c7)-v(xdut.x5)') at=200n

* bias
.meas tran vce_qref find par('v(xdut.xbias.xbody.ref_collector)-v(xdut.xbias.xbody.ref_emitter)') at=200n
.meas tran vce_qhelper find par('v(xdut.xbias.xbody.helper_collector)-v(xdut.xbias.xbody.helper_emitter)') at=200n
.meas tran vce_qcopy find par('v(xdut.xbias.xbody.copy_collector)-v(xdut.xbias.xbody.copy_emitter)') at=200n
.meas tran vce_qrepdiv find par('v(xdut.xbias.xbody.repdiv_collector)-v(xdut.xbias.xbody.repdiv_emitter)') at=200n
.meas tran vce_qfollowdiv find par('v(xdut.xbias.xbody.followdiv_collector)-v(xdut.vbdiv)') at=200n
.meas tran vce_qrepcomb find par('v(xdut.xbias.xbody.repcomb_collector)-v(xdut.xbias.xbody.repcomb_emitter)') at=200n
.meas tran vce_qfollowcomb find par('v(xdut.xbias.xbody.followcomb_collector)-v(xdut.vbcomb)') at=200n
.meas tran vce_qcasd find par('v(xdut.vbcasd)-v(xdut.xbias.xbody.tapd)') at=200n
.meas tran vce_qcasc find par('v(xdut.vbcasc)-v(xdut.xbias.xbody.tapc)') at=200n
.meas tran vce_qptatd find par('v(xdut.xbias.xbody.ptat_diode)-v(xdut.xbias.xbody.ptat_sil)') at=200n
.meas tran vce_qptato find par('v(xdut.xbias.xbody.ptat_collector)-v(xdut.xbias.xbody.ptat_ppd)') at=200n

.meas tran vce_max_v param='max(max(max(max(vce_q1, vce_q2), max(vce_q3, vce_q4)), max(max(vce_q5, vce_q6), max(vce_q7, vce_qref))), max(max(max(vce_qhelper, vce_qcopy), max(vce_qrepdiv, vce_qfollowdiv)), max(max(vce_qrepcomb, vce_qfollowcomb), max(max(vce_qcasd, vce_qcasc), max(vce_qptatd, vce_qptato)))))'
.meas tran vce_min_v param='min(min(min(min(vce_q1, vce_q2), min(vce_q3, vce_q4)), min(min(vce_q5, vce_q6), min(vce_q7, vce_qref))), min(min(min(vce_qhelper, vce_qcopy), min(vce_qrepdiv, vce_qfollowdiv)), min(min(vce_qrepcomb, vce_qfollowcomb), min(min(vce_qcasd, vce_qcasc), min(vce_qptatd, vce_qptato)))))'
.end
