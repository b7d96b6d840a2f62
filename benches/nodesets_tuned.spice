* ==========================================================================
* nodesets_tuned.spice  nodesets of tune_core, from benches/nodesets.py's filter run
* ==========================================================================
* The tuned benches read these beside benches/nodesets.spice. Levels of the
* static mode at tt (27 C) and slow (-40 C), written by the generator for
* the whole top level, renamed into tune_core's instance when the tuned
* blocks moved there.

.nodeset v(xdut.xcore.xtune.blank)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.blankb)=0.0000
.nodeset v(xdut.xcore.xtune.chop)=0.0000
.nodeset v(xdut.xcore.xtune.chopb)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.gn)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.gp)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.hold)=0.0000
.nodeset v(xdut.xcore.xtune.holdb)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.mcmfb)=0.0000
.nodeset v(xdut.xcore.xtune.mirefc)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.mn)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.mp)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.mvbld)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.mvbn)=0.0000
.nodeset v(xdut.xcore.xtune.mvbnc)=0.0000
.nodeset v(xdut.xcore.xtune.mvbp)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.mvbtail)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.on)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.op)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.ph1)=0.0000
.nodeset v(xdut.xcore.xtune.ph1b)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.ph2)=0.0000
.nodeset v(xdut.xcore.xtune.ph2b)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.vtn)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.vtp)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xamp.cndio)=0.0000
.nodeset v(xdut.xcore.xtune.xamp.cpdio)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xamp.f2a)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xamp.f2b)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xamp.filt)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xamp.folda)=0.0036
.nodeset v(xdut.xcore.xtune.xamp.foldb)=0.0045
.nodeset v(xdut.xcore.xtune.xamp.level)=0.0342
.nodeset v(xdut.xcore.xtune.xamp.mira)={vdd - 3.0488}
.nodeset v(xdut.xcore.xtune.xamp.mirsa)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xamp.mirsb)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xamp.nbias)=0.0000
.nodeset v(xdut.xcore.xtune.xamp.out)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xamp.rin)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xamp.srca)=0.0474
.nodeset v(xdut.xcore.xtune.xamp.srcb)=0.0474
.nodeset v(xdut.xcore.xtune.xamp.vbpl)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xamp.vcasn)=0.0000
.nodeset v(xdut.xcore.xtune.xamp.vcasp)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xamp.vint)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xcmfbm.load_gate)=0.0000
.nodeset v(xdut.xcore.xtune.xcmfbm.sense)=0.0000
.nodeset v(xdut.xcore.xtune.xcmfbm.srcap)={vdd - 3.0578}
.nodeset v(xdut.xcore.xtune.xcmfbm.srcar)={vdd - 3.0578}
.nodeset v(xdut.xcore.xtune.xcmfbm.srcbn)={vdd - 3.0578}
.nodeset v(xdut.xcore.xtune.xcmfbm.srcbr)={vdd - 3.0578}
.nodeset v(xdut.xcore.xtune.xdnlost.inb)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xdnlost.na)=1.1400
.nodeset v(xdut.xcore.xtune.xdnlost.nb)=0.0000
.nodeset v(xdut.xcore.xtune.xmaster.dcn)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xmaster.dcp)={vdd - 1.8992}
.nodeset v(xdut.xcore.xtune.xmaster.dff)=0.0072
.nodeset v(xdut.xcore.xtune.xmaster.dvn)={vdd - 1.8997}
.nodeset v(xdut.xcore.xtune.xmaster.dvp)={vdd - 1.8997}
.nodeset v(xdut.xcore.xtune.xmaster.net_36_25_n148_21)={vdd - 2.4584}
.nodeset v(xdut.xcore.xtune.xmaster.net_n36_25_n146_21)=0.0000
.nodeset v(xdut.xcore.xtune.xmaster.net_n36_25_n148_21)=0.0000
.nodeset v(xdut.xcore.xtune.xmaster.net_n36_25_n150_21)=0.0000
.nodeset v(xdut.xcore.xtune.xmaster.net_n36_68_n150_21)={vdd - 2.4584}
.nodeset v(xdut.xcore.xtune.xmaster.xcore_gcn)={vdd - 2.8422}
.nodeset v(xdut.xcore.xtune.xmaster.xcore_gcp)={vdd - 2.8422}
.nodeset v(xdut.xcore.xtune.xmaster.xcore_gff)=0.0122
.nodeset v(xdut.xcore.xtune.xmaster.xcore_gvn)={vdd - 2.4187}
.nodeset v(xdut.xcore.xtune.xmaster.xcore_gvp)={vdd - 2.4187}
.nodeset v(xdut.xcore.xtune.xmaster.xcore_nff)=0.0017
.nodeset v(xdut.xcore.xtune.xmaster.xcore_s)={vdd - 2.4584}
.nodeset v(xdut.xcore.xtune.xmaster.xcore_t)={vdd - 2.4584}
.nodeset v(xdut.xcore.xtune.xmaster.xcore_vsbc)={vdd - 2.8422}
.nodeset v(xdut.xcore.xtune.xsc.ca)=0.0533
.nodeset v(xdut.xcore.xtune.xsc.cb)=0.0631
.nodeset v(xdut.xcore.xtune.xsc.chop_1)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.chop_2)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.chop_3)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.chop_late)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.chop_lateb)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.cross_b)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.cross_m)=0.0198
.nodeset v(xdut.xcore.xtune.xsc.cross_on)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.dummy_b)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.dummy_mid)={vdd - 2.9649}
.nodeset v(xdut.xcore.xtune.xsc.dummy_on)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.feed_mid)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.feed_on)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.late_mid)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.parked)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.parked_late)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.parked_mid)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.straight_b)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xsc.straight_m)=0.0000
.nodeset v(xdut.xcore.xtune.xsc.straight_on)=0.0000
.nodeset v(xdut.xcore.xtune.xupblnk.inb)=0.0000
.nodeset v(xdut.xcore.xtune.xupblnk.na)=0.0000
.nodeset v(xdut.xcore.xtune.xupblnk.nb)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xupchop.inb)=1.1400
.nodeset v(xdut.xcore.xtune.xupchop.na)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xupchop.nb)=0.0000
.nodeset v(xdut.xcore.xtune.xupen.inb)=1.1400
.nodeset v(xdut.xcore.xtune.xupen.na)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xupen.nb)=0.0000
.nodeset v(xdut.xcore.xtune.xupph1.inb)=1.1400
.nodeset v(xdut.xcore.xtune.xupph1.na)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xupph1.nb)=0.0000
.nodeset v(xdut.xcore.xtune.xupph2.inb)=1.1400
.nodeset v(xdut.xcore.xtune.xupph2.na)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xupph2.nb)=0.0000
.nodeset v(xdut.xcore.xtune.xvt.botn)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xvt.cmd)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xvt.cmn)=0.0074
.nodeset v(xdut.xcore.xtune.xvt.cms)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xvt.mid)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xvt.nbc)=0.0314
.nodeset v(xdut.xcore.xtune.xvt.nbias)=0.0000
.nodeset v(xdut.xcore.xtune.xvt.refn)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xvt.refnh)=0.0000
.nodeset v(xdut.xcore.xtune.xvt.refp)=0.0000
.nodeset v(xdut.xcore.xtune.xvt.refpl)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xvt.topp)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xvt.vbpl)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xwatch.ramp)=0.0000
.nodeset v(xdut.xcore.xtune.xwatch.src)={vdd - 0.0003}
.nodeset v(xdut.xcore.xtune.xwatch.tripb)={vdd - 0.0003}
