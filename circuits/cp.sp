* Current-steering charge pump

.subckt cp VDD VSS UP UPB DN DNB VBPCP VBNCP ACQ PRESET VPRE EN VCTRL

* Invert PRESET and ACQ
* minimum size, static lines
Npresetb_p presetb PRESET VDD VDD pmos_rvt nfin=2
Npresetb_n presetb PRESET VSS VSS nmos_rvt nfin=2
Nacqb_p acqb ACQ VDD VDD pmos_rvt nfin=2
Nacqb_n acqb ACQ VSS VSS nmos_rvt nfin=2

* Select I_cp when EN and not PRESET and not ACQ
* minimum size, static lines
Nbigb_p1 bigb EN VDD VDD pmos_rvt nfin=2
Nbigb_p2 bigb presetb VDD VDD pmos_rvt nfin=2
Nbigb_p3 bigb acqb VDD VDD pmos_rvt nfin=2
Nbigb_n1 bigb EN bigb_1 VSS nmos_rvt nfin=2
Nbigb_n2 bigb_1 presetb bigb_2 VSS nmos_rvt nfin=2
Nbigb_n3 bigb_2 acqb VSS VSS nmos_rvt nfin=2
Nbig_p big bigb VDD VDD pmos_rvt nfin=2
Nbig_n big bigb VSS VSS nmos_rvt nfin=2

* Select I_acq when EN and not PRESET and ACQ
* minimum size, static lines
Nsmallb_p1 smallb EN VDD VDD pmos_rvt nfin=2
Nsmallb_p2 smallb presetb VDD VDD pmos_rvt nfin=2
Nsmallb_p3 smallb ACQ VDD VDD pmos_rvt nfin=2
Nsmallb_n1 smallb EN smallb_1 VSS nmos_rvt nfin=2
Nsmallb_n2 smallb_1 presetb smallb_2 VSS nmos_rvt nfin=2
Nsmallb_n3 smallb_2 ACQ VSS VSS nmos_rvt nfin=2
Nsmall_p small smallb VDD VDD pmos_rvt nfin=2
Nsmall_n small smallb VSS VSS nmos_rvt nfin=2

* Mirror the up current
* four unit devices of VBPCP for I_cp, half a unit for I_acq
Nup_big up_common up_big_gate VDD VDD pmos_rvt nfin=8
Nup_small up_common up_small_gate VDD VDD pmos_rvt nfin=1

* Mirror the down current
* same sizes as the up mirrors
* The gate comes from the matching loop, so the down current equals the up current
* at the present VCTRL rather than at the bias diode's drain voltage.
Ndown_big down_common down_big_gate VSS VSS nmos_rvt nfin=8
Ndown_small down_common down_small_gate VSS VSS nmos_rvt nfin=1

* Switch the mirror gates
* minimum size, they only charge gates
* Gates are switched rather than drains, because a series switch costs headroom at
* the window ends and an off low-threshold switch leaks a tenth of I_acq at ss_125c.
Nup_big_pass_n VBPCP big up_big_gate VSS nmos_rvt nfin=2
Nup_big_pass_p VBPCP bigb up_big_gate VDD pmos_rvt nfin=2
Nup_big_off up_big_gate big VDD VDD pmos_rvt nfin=2
Nup_small_pass_n VBPCP small up_small_gate VSS nmos_rvt nfin=2
Nup_small_pass_p VBPCP smallb up_small_gate VDD pmos_rvt nfin=2
Nup_small_off up_small_gate small VDD VDD pmos_rvt nfin=2
Ndown_big_pass_n down_gate big down_big_gate VSS nmos_rvt nfin=2
Ndown_big_pass_p down_gate bigb down_big_gate VDD pmos_rvt nfin=2
Ndown_big_off down_big_gate bigb VSS VSS nmos_rvt nfin=2
Ndown_small_pass_n down_gate small down_small_gate VSS nmos_rvt nfin=2
Ndown_small_pass_p down_gate smallb down_small_gate VDD pmos_rvt nfin=2
Ndown_small_off down_small_gate smallb VSS VSS nmos_rvt nfin=2

* Steer the currents
* low-threshold switches, 4x the replica's, keep the drop small at the window ends
Nup_out VCTRL UPB up_common VDD pmos_slvt nfin=8
Nup_dump dump UP up_common VDD pmos_slvt nfin=8
Ndown_out VCTRL DN down_common VSS nmos_slvt nfin=8
Ndown_dump dump DNB down_common VSS nmos_slvt nfin=8

* Replicate the I_cp path
* a quarter of the big mirrors and steering switches, output switches closed
Nreplica_up replica_up VBPCP VDD VDD pmos_rvt nfin=2
Nreplica_up_out replica VSS replica_up VDD pmos_slvt nfin=2
Nreplica_down_out replica VDD replica_down VSS nmos_slvt nfin=2
Nreplica_down replica_down down_gate VSS VSS nmos_rvt nfin=2

* Hold the replica at VCTRL
* one unit of tail current a half, low-threshold pairs for input range
* The N-input and P-input halves drive one output, because neither pair alone covers
* 0.20 to 0.45 V at 0.665 V. Each half's mirror matches down_gate's current density,
* which removes the systematic offset. The diode side of each half is the + input.
Nmatch_ntail match_ntail VBNCP VSS VSS nmos_rvt nfin=2
Nmatch_nplus match_nmirror replica match_ntail VSS nmos_slvt nfin=2
Nmatch_nminus down_gate VCTRL match_ntail VSS nmos_slvt nfin=2
Nmatch_nload_diode match_nmirror match_nmirror VDD VDD pmos_rvt nfin=1
Nmatch_nload down_gate match_nmirror VDD VDD pmos_rvt nfin=1
Nmatch_ptail match_ptail VBPCP VDD VDD pmos_rvt nfin=2
Nmatch_pplus match_pmirror replica match_ptail VDD pmos_slvt nfin=2
Nmatch_pminus down_gate VCTRL match_ptail VDD pmos_slvt nfin=2
Nmatch_pload_diode match_pmirror match_pmirror VSS VSS nmos_rvt nfin=1
Nmatch_pload down_gate match_pmirror VSS VSS nmos_rvt nfin=1
* Set the matching loop's dominant pole
* also holds down_gate against the kicks of the steering switches
Cmatch down_gate VSS {200f*cscale}

* Hold the dump node at VCTRL
* four units of tail current a half, so that it can source or sink I_cp
* Split into N-input and P-input halves as above, connected as a unity-gain follower.
Ndump_ntail dump_ntail VBNCP VSS VSS nmos_rvt nfin=8
Ndump_nplus dump_nmirror VCTRL dump_ntail VSS nmos_slvt nfin=4
Ndump_nminus dump dump dump_ntail VSS nmos_slvt nfin=4
Ndump_nload_diode dump_nmirror dump_nmirror VDD VDD pmos_slvt nfin=4
Ndump_nload dump dump_nmirror VDD VDD pmos_slvt nfin=4
Ndump_ptail dump_ptail VBPCP VDD VDD pmos_rvt nfin=8
Ndump_pplus dump_pmirror VCTRL dump_ptail VDD pmos_slvt nfin=4
Ndump_pminus dump dump dump_ptail VDD pmos_slvt nfin=4
Ndump_pload_diode dump_pmirror dump_pmirror VSS VSS nmos_slvt nfin=4
Ndump_pload dump dump_pmirror VSS VSS nmos_slvt nfin=4
* Absorb the steered current during short pulses
Cdump dump VSS {50f*cscale}

* Connect VCTRL to VPRE
* low threshold and 16 fins, to settle C1 + C2 within 5 mV in 2 ns at ss_125c
Npreset_n VCTRL PRESET VPRE VSS nmos_lvt nfin=16
Npreset_p VCTRL presetb VPRE VDD pmos_lvt nfin=16

* Add wire loads
Cw_presetb presetb VSS {cwire*wirescale}
Cw_acqb acqb VSS {cwire*wirescale}
Cw_bigb bigb VSS {cwire*wirescale}
Cw_bigb_1 bigb_1 VSS {cwire*wirescale}
Cw_bigb_2 bigb_2 VSS {cwire*wirescale}
Cw_big big VSS {cwire*wirescale}
Cw_smallb smallb VSS {cwire*wirescale}
Cw_smallb_1 smallb_1 VSS {cwire*wirescale}
Cw_smallb_2 smallb_2 VSS {cwire*wirescale}
Cw_small small VSS {cwire*wirescale}
Cw_up_big_gate up_big_gate VSS {cwire*wirescale}
Cw_up_small_gate up_small_gate VSS {cwire*wirescale}
Cw_up_common up_common VSS {cwire*wirescale}
Cw_down_big_gate down_big_gate VSS {cwire*wirescale}
Cw_down_small_gate down_small_gate VSS {cwire*wirescale}
Cw_down_common down_common VSS {cwire*wirescale}
Cw_down_gate down_gate VSS {cwire*wirescale}
Cw_dump dump VSS {cwire*wirescale}
Cw_replica_up replica_up VSS {cwire*wirescale}
Cw_replica replica VSS {cwire*wirescale}
Cw_replica_down replica_down VSS {cwire*wirescale}
Cw_match_ntail match_ntail VSS {cwire*wirescale}
Cw_match_nmirror match_nmirror VSS {cwire*wirescale}
Cw_match_ptail match_ptail VSS {cwire*wirescale}
Cw_match_pmirror match_pmirror VSS {cwire*wirescale}
Cw_dump_ntail dump_ntail VSS {cwire*wirescale}
Cw_dump_nmirror dump_nmirror VSS {cwire*wirescale}
Cw_dump_ptail dump_ptail VSS {cwire*wirescale}
Cw_dump_pmirror dump_pmirror VSS {cwire*wirescale}
Cw_vctrl VCTRL VSS {cwire*wirescale}

.ends cp
