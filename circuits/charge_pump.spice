* charge_pump
.subckt charge_pump up upb dn dnb ipump vctrl vdd vss

* bias
* The cascode gates come from a fixed current, not from Ib, so the sources keep their headroom at 40 uA and
* the bottom devices stay saturated when Ib is a few uA.
XRbias vdd bias_n vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ about 4 uA
XMbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode
XMbias_pf bias_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds the PMOS diode
XMbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS reference diode
XMbias_pcf casc_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds the PMOS cascode diode
XMbias_pc casc_p casc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ puts the cascode gate near vdd - 0.77 V
XMbias_ncf casc_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ feeds the NMOS cascode diode
XMbias_nc casc_n casc_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ puts the cascode gate near 0.9 V

* ipump termination
XMref1 ref_s ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive leaves headroom at vctrl 1.3 V
XMref2 ipump casc_p ref_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the source cascodes

* switch drivers
* Skewed inverters make the steering make-before-break: PMOS gates fall fast and rise slowly, NMOS gates
* rise fast and fall slowly. A mid-swing crossing leaves both switches of a pair off for tens of ps, and the
* stalled cascode drain then dumps its charge into vctrl.
XMdrv_up_on_p up_on_g up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, slow switch turn-off
XMdrv_up_on_n up_on_g up vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong pull-down, fast switch turn-on
XMdrv_up_off_p up_off_g upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the up_on driver
XMdrv_up_off_n up_off_g upb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the up_on driver
XMdrv_dn_on_p dn_on_g dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-up, fast switch turn-on
XMdrv_dn_on_n dn_on_g dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, slow switch turn-off
XMdrv_dn_off_p dn_off_g dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the dn_on driver
XMdrv_dn_off_n dn_off_g dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the dn_on driver

* up source
XMup1 up_s ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with XMref1
XMup2 up_d casc_p up_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with XMref2
XMup_on vctrl up_on_g up_d vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two fingers, so the replica takes one
XMup_off dump up_off_g up_d vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMup_on

* down sink
XMdn2 dn_d casc_n dn_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2:1 with XMrdn2
XMdn1 dn_s nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive leaves headroom at vctrl 0.5 V
XMdn_on vctrl dn_on_g dn_d vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two fingers, so the replica takes one
XMdn_off dump dn_off_g dn_d vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as XMdn_on

* NMOS reference, half size
* The servo below adds its output current to this diode, so nref carries the copy of Ib plus the trim.
XMcp1 cp_s ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcp2 nref casc_p cp_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnref2 nref casc_n nref_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnref1 nref_s nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica, half size, switches held on
* The up source loses headroom at the window top (0.41 V at ss for source, cascode and switch), and no
* fixed NMOS copy follows it there. The replica carries the same compression, and the servo trims nref
* until its up and dn currents meet at vctrl, so the main dn current tracks the main up current.
XMrup1 rup_s ipump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrup2 rup_d casc_p rup_s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrup_on replica vss rup_d vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdn_on replica vdd rdn_d vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrdn2 rdn_d casc_n rdn_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrdn1 rdn_s nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCrep replica vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF, keeps the servo above 50 degrees of phase margin at 4 uA, where the nref pole is lowest

* servo input pairs
* Complementary pairs keep the servo working from 0.5 to 1.3 V. The output is a current into the nref
* diode rather than a voltage on nref, so a vctrl outside the window moves dn by at most the tail currents.
XMstail_n stail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
XMsin_n1 sfold_p1 replica stail_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsin_n2 sfold_p2 vctrl stail_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMstail_p stail_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XMsin_p1 sfold_n1 replica stail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsin_p2 sfold_n2 vctrl stail_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* servo folded cascode
XMsfold_p1 sfold_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA
XMsfold_p2 sfold_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA
XMscasc_p1 smirror casc_p sfold_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMscasc_p2 nref casc_p sfold_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMscasc_n1 smirror casc_n sfold_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMscasc_n2 nref casc_n sfold_n2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsmir1 sfold_n1 smirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsmir2 sfold_n2 smirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* buffer input pairs
XMtail_n tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA tail
XMin_n1 fold_p1 vctrl tail_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold reaches the window top
XMin_n2 fold_p2 dump tail_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold reaches the window top
XMtail_p tail_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail
XMin_p1 fold_n1 vctrl tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold reaches the window bottom
XMin_p2 fold_n2 dump tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold reaches the window bottom

* buffer folded cascode
* Wide cascodes and mirrors keep the bottom devices saturated, so the buffer gain holds dump within a few
* mV of vctrl from 0.5 to 1.3 V.
XMfold_p1 fold_p1 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA, a full tail plus the branch
XMfold_p2 fold_p2 bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 uA, a full tail plus the branch
XMcasc_p1 mirror casc_p fold_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcasc_p2 dump casc_p fold_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcasc_n1 mirror casc_n fold_n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcasc_n2 dump casc_n fold_n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmir1 fold_n1 mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMmir2 fold_n2 mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dump hold capacitor
XCdump dump vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF absorbs the unmatched pulse charge
* estimated wire loads
Cw_dump dump vss 2f $ estimated wire load
Cw_replica replica vss 1f $ estimated wire load
Cw_nref nref vss 2f $ estimated wire load, gates of three sinks
Cw_casc_p casc_p vss 1f $ estimated wire load
Cw_casc_n casc_n vss 1f $ estimated wire load
Cw_bias_p bias_p vss 1f $ estimated wire load
Cw_bias_n bias_n vss 1f $ estimated wire load
.ends charge_pump
