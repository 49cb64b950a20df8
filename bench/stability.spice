ALNOR stability - loop gain and phase margin of the VDC2 clamp, acmp_p's reference and the bias core, by injection at a gate
* Each loop is broken at one transistor's gate (the clamp's shunt MSH, and
* MP2 in acmp_p and in the bias core) without moving the operating point.
* Two copies of the block hold that transistor's gate at the real gate's
* voltage (copy N) or at the real gate plus the injection (copy F). Its
* drain is held at the real drain's voltage through an ammeter, and the
* other nodes that feed the drain node are held as well. The difference of
* the two ammeters, added to the real drain, makes the real transistor act
* on F's gate while its own gate still loads the loop, so T = -v(gate) /
* v(F's gate) is the return ratio at that gate. A break at a pin would not
* do, because the clamp senses VDC2 at the pin its shunt drains. The copies
* must match the real block, so the deck runs without mismatch samples.
*
* The other blocks hold no linear loop. regcmp, clkrec, startup and ovp's AC
* clamp are comparators whose hysteresis is resistive positive feedback.
* acmp_n, sw_p, sw_n and ctrl_io are comparators, latches and drivers,
* vmax_sel and vmin_sel are cross-coupled switches, and div1, div2 and cl2
* are passive. The rails regulate through those comparators and the
* controller's hold code, which is a sampled bang-bang loop. acmp_n's MN2
* and the mirror inputs are plain diode connections (one node).
*
* VDC1 takes 1.8, 3.0 and 3.3 V, its range in operation, for every loop. The
* rails are regulated, so it does not follow the corner. The first line of
* loops.txt gives each loop's number of cases, so that loopmeas.py refuses a
* run that wrote fewer.

* supplies
Vdc1 vdc1 0 3.0
Vdc2 vdc2s 0 1.2
Vr vrs 0 {vref}
Rr vrs vrefn 1k

* VDC2 clamp
* CL2 and a resistive load (0.5 or 2.5 mA at 1.2 V) hold VDC2, and the
* rectifier feeds it as a current source. The shunt's current is set from
* 10 uA to full: the link's whole power at the corner's input level dumped
* into VDC2 at 1.28 V, with the link of doc/notes.md 1 (5.9 VIN open circuit
* behind 688 ohm) at a 1.91 V fundamental. That is 10.7, 12.0 and 13.3 mA
* at VIN 2.0, 2.2 and 2.4 V. Below 10 uA the clamp is leaving idle: at 1 uA
* its loop gain is already under one at fast_hot with the 2.5 mA load.
.param vin = {vdd}
.param ifull = {1.91*(5.9*vin - 1.91)/(2*688)/1.28}
Rload rail 0 480
Xcl2 rail 0 cl2

* feed
* The feed adds the load's current to the set current, reading VDC2 through
* a filter that passes DC alone. The clamp then takes the set current
* exactly, and in the AC sweep the feed is a plain current source.
Vset nset 0 {ifull}
Vgload ngload 0 {1/480}
Erail erail 0 rail 0 1
Rfilt erail nfilt 1e6
Cfilt nfilt 0 1
Bfeed 0 rail i = v(nset) + v(nfilt)*v(ngload)

* real block and its two copies
Vclr rail v2r 0
Xclr acr vdc1 v2r 0 0 vrefn 0 fpn ovp
Racr v2r acr 1k
Rfpn vdc1 fpn 1k
Ecl2f e2f 0 rail 0 1
Vcl2f e2f v2f 0
Xclf acf vdc1 v2f 0 0 vrefn 0 fpn ovp
Racf v2f acf 1k
Ecl2n e2n 0 rail 0 1
Vcl2n e2n v2n 0
Xcln acn vdc1 v2n 0 0 vrefn 0 fpn ovp
Racn v2n acn 1k
Eclgf eclgf 0 xclr.gsh 0 1
Vclinj xclf.gsh eclgf dc 0 ac 1
Eclgn xcln.gsh 0 xclr.gsh 0 1
Fcln 0 rail Vcl2n 1
Fclf rail 0 Vcl2f 1

* acmp_p's reference
* MP2 is diode-connected through Rc and Rn, with Cu and Ct on their taps.
* AC sits at 0 V, near the active trip (VDC1 + 0.1 V) or near the clamp trip
* (VDC1 + 0.45 V); its input devices load u and t differently in each. The
* bias block below feeds the three ib pins.
Vacp acp 0 0
Vmxp vmxp 0 3.0
Xapr acp vdc1 vmxp vdc2s 0 vdc2s ibr apr_p apr_c apr_a acmp_p
Xapf acp vdc1 vmxp vdc2s 0 vdc2s ibf apf_p apf_c apf_a acmp_p
Xapn acp vdc1 vmxp vdc2s 0 vdc2s ibn apn_p apn_c apn_a acmp_p
Eapwf eapwf 0 xapr.w 0 1
Vapinj xapf.w eapwf dc 0 ac 1
Eapwn xapn.w 0 xapr.w 0 1
Eapuf xapf.u 0 xapr.u 0 1
Eapun xapn.u 0 xapr.u 0 1
Eaptf eaptf 0 xapr.t 0 1
Vaptf eaptf xapf.t 0
Eaptn eaptn 0 xapr.t 0 1
Vaptn eaptn xapn.t 0
Fapn 0 xapr.t Vaptn 1
Fapf xapr.t 0 Vaptf 1

* bias core
* MP2 closes both the beta multiplier's loop and the start-up's. MN2's
* source and MSD's drain are held in the copies as well; only MN2's
* gate-drain overlap, a few fF against about 0.4 pF on vnb, sees the
* injection there.
Xbr vdc1 0 bap ibf ibn br_r2 br_ck bias
XLr2 br_r2 br_r2 0 0 sg13_hv_nmos w=4u l=2u
XLck br_ck br_ck 0 0 sg13_hv_nmos w=4u l=2u
Xbf vdc1 0 bf1 bf1 bf1 bf1 bf1 bias
Xbn vdc1 0 bn1 bn1 bn1 bn1 bn1 bias
XLbf bf1 bf1 0 0 sg13_hv_nmos w=20u l=2u
XLbn bn1 bn1 0 0 sg13_hv_nmos w=20u l=2u
Vbib bap ibr 0
Ebpf ebpf 0 xbr.vpb 0 1
Vbinj xbf.vpb ebpf dc 0 ac 1
Ebpn xbn.vpb 0 xbr.vpb 0 1
Ebsf xbf.ns 0 xbr.ns 0 1
Ebsn xbn.ns 0 xbr.ns 0 1
Ebtf xbf.nst 0 xbr.nst 0 1
Ebtn xbn.nst 0 xbr.nst 0 1
Ebnf ebnf 0 xbr.vnb 0 1
Vbnf ebnf xbf.vnb 0
Ebnn ebnn 0 xbr.vnb 0 1
Vbnn ebnn xbn.vnb 0
Fbn 0 xbr.vnb Vbnn 1
Fbf xbr.vnb 0 Vbnf 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "cases vdc2_clamp 36 acmp_p_ref 9 bias_core 3" > loops.txt
let ifull = @vset[dc]
set full = "$&ifull"
let n = 0

foreach v1 1.8 3.0 3.3
  alter Vdc1 dc = $v1

  * bias core
  * One injection at a time, because the bias core's outputs feed acmp_p.
  alter @vbinj[acmag] = 1
  alter @vapinj[acmag] = 0
  alter @vclinj[acmag] = 0
  setplot const
  let n = n + 1
  set k = "$&n"
  op
  let ib = i(vbib)
  set ibs = "$&ib"
  ac dec 20 1 10g
  let t_re = real(-v(xbr.vpb)/v(xbf.vpb))
  let t_im = imag(-v(xbr.vpb)/v(xbf.vpb))
  wrdata loop_{$k}.dat t_re t_im
  echo "loop bias_core case $k file loop_{$k}.dat vdc1_v $v1 ib_a $ibs" >> loops.txt
  destroy all

  * acmp_p's reference
  alter @vbinj[acmag] = 0
  alter @vapinj[acmag] = 1
  let above1 = $v1 + 0.1
  let above2 = $v1 + 0.45
  set levels = ( 0 "$&above1" "$&above2" )
  foreach vac $levels
    alter Vacp dc = $vac
    if $vac < $v1
      alter Vmxp dc = $v1
    else
      alter Vmxp dc = $vac
    end
    setplot const
    let n = n + 1
    set k = "$&n"
    op
    let drop = v(xapr.t) - v(xapr.w)
    set drops = "$&drop"
    ac dec 20 1 10g
    let t_re = real(-v(xapr.w)/v(xapf.w))
    let t_im = imag(-v(xapr.w)/v(xapf.w))
    wrdata loop_{$k}.dat t_re t_im
    echo "loop acmp_p_ref case $k file loop_{$k}.dat vdc1_v $v1 ac_v $vac drop_v $drops" >> loops.txt
    destroy all
  end

  * VDC2 clamp
  alter @vapinj[acmag] = 0
  alter @vclinj[acmag] = 1
  foreach rl 480 2400
    alter Rload = $rl
    let gload = 1/$rl
    alter Vgload dc = gload
    foreach ish 1e-5 3e-5 1e-4 1e-3 4e-3 $full
      alter Vset dc = $ish
      op
      let vr = v(rail)
      let ic = i(vclr)
      set vrs = "$&vr"
      set ics = "$&ic"
      setplot const
      let n = n + 1
      set k = "$&n"
      ac dec 20 1 10g
      let t_re = real(-v(xclr.gsh)/v(xclf.gsh))
      let t_im = imag(-v(xclr.gsh)/v(xclf.gsh))
      wrdata loop_{$k}.dat t_re t_im
      echo "loop vdc2_clamp case $k file loop_{$k}.dat vdc1_v $v1 rload_ohm $rl iset_a $ish vdc2_v $vrs iclamp_a $ics" >> loops.txt
      destroy all
    end
  end
end
.endc
.end
