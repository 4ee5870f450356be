model_release: qualifier release of the filter preset, for the loop model
* ===========================================================================
* model_release.sp : qualifier's run and the preset release on vctrl
* ===========================================================================
* en rises at 2 ns, 0.3 ns before a reference edge, with clk0 running; run
* rises on the qualifier's own count and opens the filter's preset gates
* against the 1 kOhm vpreset source. The detector's inputs are held low,
* so the pump stays off and vctrl moves only by the release. The
* reference stops low after its edge at 9.3 ns, so run falls again. The
* macro's loads on vctrl and run are all here save the VCO's gate.

.param level=0.8

* supplies: blocks on vddm, drivers on vbench
Vss   vss    0 0
Vdd   vddm   vss {vdd}
Vbch  vbench vss {vdd}

* bias, preset source with 1 kOhm
Ibias vbench ibias 50u
Xbias ibias en nbias vddm vss sololock_bias
Vpre  vpsrc  vss {level}
Rpre  vpsrc  vpreset 1k

* reference (10 edges), clk0 at 1 GHz and en through kit clock buffers
Vrefs refs vss PULSE(0 {vdd} 0.3n 40p 40p 460p 1n 10)
Xdref refs vss vss vbench vbench ref  sky130_fd_sc_hd__clkbuf_4
Vcks  cks  vss PULSE(0 {vdd} 0.7n 40p 40p 460p 1n)
Xdck  cks  vss vss vbench vbench clk0 sky130_fd_sc_hd__clkbuf_4
Vens  ens  vss PWL(0 0 1.94n 0 1.98n {vdd})
Xden  ens  vss vss vbench vbench en   sky130_fd_sc_hd__clkbuf_4

* qualifier, detector and pump held by still inputs, follower, filter
Xqual ref clk0 en vss run refp vddm vss sololock_qual
Xpdcp vss vss run nbias vdum vctrl vddm vss sololock_pdcp
Xfol  vctrl vdum nbias vddm vss sololock_fol
Xlf   vctrl vpreset run vddm vss sololock_lf

* wire estimates as in the top level
Cw_ctl vctrl vss 20f
Cw_run run   vss 20f
Cw_nb  nbias vss 30f

.control
set num_threads=1
set wr_singlescale
save ref clk0 en run vctrl xlf.nzero
tran 2p 16n 0 5p
wrdata release.txt v(ref) v(clk0) v(en) v(run) v(vctrl) v(xlf.nzero)
.endc
.end
