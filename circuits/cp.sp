* Current-steering charge pump

.subckt cp VDD VSS UP UPB DN DNB VBPCP VBNCP PDAC3 PDAC2 PDAC1 PDAC0 GCALUP GCALDN
+ ACQ PRESET VPRE EN VCTRL

* Modes
* EN high runs the loop path, at I_cp or, while ACQ is high, at I_acq. EN and PRESET both low
* is gain calibration: the loop path is off whatever UP and DN do, and GCALUP or GCALDN steers
* I_gcal onto VCTRL. Each GCAL leg is switched off while the other one pulses, so the dump
* never carries a calibration current. PRESET overrides every other input.

* Invert the static lines
* minimum size
Npresetb_p presetb PRESET VDD VDD pmos_rvt nfin=2
Npresetb_n presetb PRESET VSS VSS nmos_rvt nfin=2
Nacqb_p acqb ACQ VDD VDD pmos_rvt nfin=2
Nacqb_n acqb ACQ VSS VSS nmos_rvt nfin=2
Npdacb0_p pdacb0 PDAC0 VDD VDD pmos_rvt nfin=2
Npdacb0_n pdacb0 PDAC0 VSS VSS nmos_rvt nfin=2
Npdacb1_p pdacb1 PDAC1 VDD VDD pmos_rvt nfin=2
Npdacb1_n pdacb1 PDAC1 VSS VSS nmos_rvt nfin=2
Npdacb2_p pdacb2 PDAC2 VDD VDD pmos_rvt nfin=2
Npdacb2_n pdacb2 PDAC2 VSS VSS nmos_rvt nfin=2
Npdacb3_p pdacb3 PDAC3 VDD VDD pmos_rvt nfin=2
Npdacb3_n pdacb3 PDAC3 VSS VSS nmos_rvt nfin=2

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

* Enable the up calibration leg when not EN and not PRESET and not GCALDN
* minimum size, edges only move the idle leg
Ncalup_p1 calup_1 EN VDD VDD pmos_rvt nfin=2
Ncalup_p2 calup_2 PRESET calup_1 VDD pmos_rvt nfin=2
Ncalup_p3 calup GCALDN calup_2 VDD pmos_rvt nfin=2
Ncalup_n1 calup EN VSS VSS nmos_rvt nfin=2
Ncalup_n2 calup PRESET VSS VSS nmos_rvt nfin=2
Ncalup_n3 calup GCALDN VSS VSS nmos_rvt nfin=2
Ncalupb_p calupb calup VDD VDD pmos_rvt nfin=2
Ncalupb_n calupb calup VSS VSS nmos_rvt nfin=2

* Enable the down calibration leg when not EN and not PRESET and not GCALUP
Ncaldn_p1 caldn_1 EN VDD VDD pmos_rvt nfin=2
Ncaldn_p2 caldn_2 PRESET caldn_1 VDD pmos_rvt nfin=2
Ncaldn_p3 caldn GCALUP caldn_2 VDD pmos_rvt nfin=2
Ncaldn_n1 caldn EN VSS VSS nmos_rvt nfin=2
Ncaldn_n2 caldn PRESET VSS VSS nmos_rvt nfin=2
Ncaldn_n3 caldn GCALUP VSS VSS nmos_rvt nfin=2
Ncaldnb_p caldnb caldn VDD VDD pmos_rvt nfin=2
Ncaldnb_n caldnb caldn VSS VSS nmos_rvt nfin=2

* Invert the calibration pulses
* GCALUP and GCALDN come without complements, and the steering pairs need both
Ngcalupb_p gcalupb GCALUP VDD VDD pmos_rvt nfin=2
Ngcalupb_n gcalupb GCALUP VSS VSS nmos_rvt nfin=2
Ngcaldnb_p gcaldnb GCALDN VDD VDD pmos_rvt nfin=2
Ngcaldnb_n gcaldnb GCALDN VSS VSS nmos_rvt nfin=2

* Scale the unit current by the code
* Four mirrors in cascade, each switching extra fins by one PDAC bit, multiply the unit by
* 11/9, 31/21, 28/13 and 9/2. The stacks still lose 2 to 5 % of each ratio as the next diode's
* voltage moves, so the fin ratios sit above 1.2, 1.44, 2.07 and 4.3 by that much, and every
* code lands about 1.2 times the one below it. Each extra has its gate switched, so no series switch
* sits in the mirror's path. Gates pass through transmission gates and are pulled to the rail
* when off.

* Multiply by 11/9 on PDAC0
* nine plus two fins; every mirror and diode of the chain is a two-high stack, so that its
* ratio holds while the next diode's voltage moves with the code
Nscale0_a1 scale0_mid VBPCP VDD VDD pmos_rvt nfin=9
Nscale0_a2 diode_a VBPCP scale0_mid VDD pmos_rvt nfin=9
Nscale0_b1 scale0_extra_mid scale0_gate VDD VDD pmos_rvt nfin=2
Nscale0_b2 diode_a scale0_gate scale0_extra_mid VDD pmos_rvt nfin=2
Nscale0_pass_n VBPCP PDAC0 scale0_gate VSS nmos_rvt nfin=1
Nscale0_pass_p VBPCP pdacb0 scale0_gate VDD pmos_rvt nfin=1
Nscale0_off scale0_gate PDAC0 VDD VDD pmos_rvt nfin=1
* weak inversion, so the mirror's drain moves little with the code
Ndiode_a1 diode_a_mid diode_a VSS VSS nmos_rvt nfin=76
Ndiode_a2 diode_a diode_a diode_a_mid VSS nmos_rvt nfin=76

* Multiply by 31/21 on PDAC1
* 21 plus ten fins, a quarter of the diode's density
Nscale1_a1 scale1_mid diode_a VSS VSS nmos_rvt nfin=21
Nscale1_a2 diode_b diode_a scale1_mid VSS nmos_rvt nfin=21
Nscale1_b1 scale1_extra_mid scale1_gate VSS VSS nmos_rvt nfin=10
Nscale1_b2 diode_b scale1_gate scale1_extra_mid VSS nmos_rvt nfin=10
Nscale1_pass_n diode_a PDAC1 scale1_gate VSS nmos_rvt nfin=1
Nscale1_pass_p diode_a pdacb1 scale1_gate VDD pmos_rvt nfin=1
Nscale1_off scale1_gate pdacb1 VSS VSS nmos_rvt nfin=1
Ndiode_b1 diode_b_mid diode_b VDD VDD pmos_rvt nfin=28
Ndiode_b2 diode_b diode_b diode_b_mid VDD pmos_rvt nfin=28

* Multiply by 28/13 on PDAC2
* 13 plus 15 fins, half the diode's density
Nscale2_a1 scale2_mid diode_b VDD VDD pmos_rvt nfin=13
Nscale2_a2 diode_c diode_b scale2_mid VDD pmos_rvt nfin=13
Nscale2_b1 scale2_extra_mid scale2_gate VDD VDD pmos_rvt nfin=15
Nscale2_b2 diode_c scale2_gate scale2_extra_mid VDD pmos_rvt nfin=15
Nscale2_pass_n diode_b PDAC2 scale2_gate VSS nmos_rvt nfin=1
Nscale2_pass_p diode_b pdacb2 scale2_gate VDD pmos_rvt nfin=1
Nscale2_off scale2_gate PDAC2 VDD VDD pmos_rvt nfin=1
Ndiode_c1 diode_c_mid diode_c VSS VSS nmos_rvt nfin=6
Ndiode_c2 diode_c diode_c diode_c_mid VSS nmos_rvt nfin=6

* Multiply by 9/2 on PDAC3
* two plus seven fins, a third of the diode's density
Nscale3_a1 scale3_mid diode_c VSS VSS nmos_rvt nfin=2
Nscale3_a2 up_ref diode_c scale3_mid VSS nmos_rvt nfin=2
Nscale3_b1 scale3_extra_mid scale3_gate VSS VSS nmos_rvt nfin=7
Nscale3_b2 up_ref scale3_gate scale3_extra_mid VSS nmos_rvt nfin=7
Nscale3_pass_n diode_c PDAC3 scale3_gate VSS nmos_rvt nfin=1
Nscale3_pass_p diode_c pdacb3 scale3_gate VDD pmos_rvt nfin=1
Nscale3_off scale3_gate pdacb3 VSS VSS nmos_rvt nfin=1

* Reference diodes
* up_ref carries a quarter of I_cp, one reference unit; tail_ref copies it for the NMOS tails
* Ten fins rather than five halve every current of the pump against the chain, which moves
* PDAC 0 down to about 3 uA at ff_m40c.
Nup_ref1 up_ref_mid up_ref VDD VDD pmos_rvt nfin=10
Nup_ref2 up_ref up_ref up_ref_mid VDD pmos_rvt nfin=10
Ntail_copy1 tail_copy_mid up_ref VDD VDD pmos_rvt nfin=10
Ntail_copy2 tail_ref up_ref tail_copy_mid VDD pmos_rvt nfin=10
Ntail_ref1 tail_ref_mid tail_ref VSS VSS nmos_rvt nfin=5
Ntail_ref2 tail_ref tail_ref tail_ref_mid VSS nmos_rvt nfin=5

* Mirror the up current
* I_cp four times up_ref, about 1 uA a fin at the top code to keep headroom at 0.45 V.
* I_acq is a tenth of I_cp, because the acquisition loop's worst phase margin over corners
* and the g window peaks near that ratio with the present R1, C1 and C2.
Nup_big1 up_big_mid up_big_gate VDD VDD pmos_rvt nfin=40
Nup_big2 up_common up_big_gate up_big_mid VDD pmos_rvt nfin=40
Nup_small1 up_small_mid up_small_gate VDD VDD pmos_rvt nfin=4
Nup_small2 up_common up_small_gate up_small_mid VDD pmos_rvt nfin=4

* Mirror the down current
* same sizes as the up mirrors
* The gate comes from the matching loop, so the down current equals the up current
* at the present VCTRL rather than at the reference diode's drain voltage.
Ndown_big1 down_big_mid down_big_gate VSS VSS nmos_rvt nfin=40
Ndown_big2 down_common down_big_gate down_big_mid VSS nmos_rvt nfin=40
Ndown_small1 down_small_mid down_small_gate VSS VSS nmos_rvt nfin=4
Ndown_small2 down_common down_small_gate down_small_mid VSS nmos_rvt nfin=4

* Switch the mirror gates
* minimum size, they only charge gates
* Gates are switched rather than drains, because a series switch costs headroom at
* the window ends and an off low-threshold switch leaks a tenth of I_acq at ss_125c.
Nup_big_pass_n up_ref big up_big_gate VSS nmos_rvt nfin=2
Nup_big_pass_p up_ref bigb up_big_gate VDD pmos_rvt nfin=2
Nup_big_off up_big_gate big VDD VDD pmos_rvt nfin=2
Nup_small_pass_n up_ref small up_small_gate VSS nmos_rvt nfin=2
Nup_small_pass_p up_ref smallb up_small_gate VDD pmos_rvt nfin=2
Nup_small_off up_small_gate small VDD VDD pmos_rvt nfin=2
Ndown_big_pass_n down_gate big down_big_gate VSS nmos_rvt nfin=2
Ndown_big_pass_p down_gate bigb down_big_gate VDD pmos_rvt nfin=2
Ndown_big_off down_big_gate bigb VSS VSS nmos_rvt nfin=2
Ndown_small_pass_n down_gate small down_small_gate VSS nmos_rvt nfin=2
Ndown_small_pass_p down_gate smallb down_small_gate VDD pmos_rvt nfin=2
Ndown_small_off down_small_gate smallb VSS VSS nmos_rvt nfin=2

* Steer the currents
* low-threshold switches of four fins, four times the replica's, at the current density that
* eight fins had before the DAC was halved: their charge scales with I_cp, so the static offset
* (switch charge over I_cp) holds at the low codes. At 24 fins the PFD's 2-fin outputs left
* 0.15 fC a REF cycle on VCTRL at lock (22 ps of static offset at code 3, tt_25c).
Nup_out VCTRL UPB up_common VDD pmos_slvt nfin=4
Nup_dump dump UP up_common VDD pmos_slvt nfin=4
Ndown_out VCTRL DN down_common VSS nmos_slvt nfin=4
Ndown_dump dump DNB down_common VSS nmos_slvt nfin=4

* Mirror the calibration currents
* I_gcal is 11/40 = 0.275 of I_cp, just above the 0.26 that the gain count needs at N = 8,
* because a larger step pushes the calibration levels of VCTRL out of the window at ss.
Ngcal_up1 gcal_up_mid gcal_up_gate VDD VDD pmos_rvt nfin=11
Ngcal_up2 gcal_up_common gcal_up_gate gcal_up_mid VDD pmos_rvt nfin=11
Ngcal_down1 gcal_down_mid gcal_down_gate VSS VSS nmos_rvt nfin=11
Ngcal_down2 gcal_down_common gcal_down_gate gcal_down_mid VSS nmos_rvt nfin=11
Ngcal_up_pass_n up_ref calup gcal_up_gate VSS nmos_rvt nfin=2
Ngcal_up_pass_p up_ref calupb gcal_up_gate VDD pmos_rvt nfin=2
Ngcal_up_off gcal_up_gate calup VDD VDD pmos_rvt nfin=2
Ngcal_down_pass_n down_gate caldn gcal_down_gate VSS nmos_rvt nfin=2
Ngcal_down_pass_p down_gate caldnb gcal_down_gate VDD pmos_rvt nfin=2
Ngcal_down_off gcal_down_gate caldnb VSS VSS nmos_rvt nfin=2

* Steer the calibration currents
* whole REF periods, so the steering switch sets the charge and the gate enables only
* move the idle leg; one fin, near 0.275 of the main switches' four
Ngcal_up_out VCTRL gcalupb gcal_up_common VDD pmos_slvt nfin=1
Ngcal_up_dump dump GCALUP gcal_up_common VDD pmos_slvt nfin=1
Ngcal_down_out VCTRL GCALDN gcal_down_common VSS nmos_slvt nfin=1
Ngcal_down_dump dump gcaldnb gcal_down_common VSS nmos_slvt nfin=1

* Replicate the I_cp path
* a quarter of the big mirrors, switches at the same density, output switches closed
Nreplica_up1 replica_up_mid up_ref VDD VDD pmos_rvt nfin=10
Nreplica_up2 replica_up up_ref replica_up_mid VDD pmos_rvt nfin=10
Nreplica_up_out replica VSS replica_up VDD pmos_slvt nfin=1
Nreplica_down_out replica VDD replica_down VSS nmos_slvt nfin=1
Nreplica_down1 replica_down_mid down_gate VSS VSS nmos_rvt nfin=10
Nreplica_down2 replica_down down_gate replica_down_mid VSS nmos_rvt nfin=10

* Hold the replica at VCTRL
* one reference unit of tail current a half, low-threshold pairs for input range
* The N-input and P-input halves drive one output, because neither pair alone covers
* 0.20 to 0.45 V at 0.665 V. The tails follow the code, so the loop's two poles move
* together and its margin holds from code 0 to code 15. Four-fin loads carry the top code's
* tail without leaving saturation. The diode side of each half is the + input.
* The N pair is lvt rather than slvt. At ss_125c, PDAC 0 and 0.45 V the down mirror needs a
* gate below what an slvt pair's tail allows, and the pump's down current ran 5.4 % high.
Nmatch_ntail1 match_ntail_mid tail_ref VSS VSS nmos_rvt nfin=5
Nmatch_ntail2 match_ntail tail_ref match_ntail_mid VSS nmos_rvt nfin=5
Nmatch_nplus match_nmirror replica match_ntail VSS nmos_lvt nfin=2
Nmatch_nminus down_gate VCTRL match_ntail VSS nmos_lvt nfin=2
Nmatch_nload_diode match_nmirror match_nmirror VDD VDD pmos_rvt nfin=4
Nmatch_nload down_gate match_nmirror VDD VDD pmos_rvt nfin=4
Nmatch_ptail1 match_ptail_mid up_ref VDD VDD pmos_rvt nfin=10
Nmatch_ptail2 match_ptail up_ref match_ptail_mid VDD pmos_rvt nfin=10
Nmatch_pplus match_pmirror replica match_ptail VDD pmos_slvt nfin=2
Nmatch_pminus down_gate VCTRL match_ptail VDD pmos_slvt nfin=2
Nmatch_pload_diode match_pmirror match_pmirror VSS VSS nmos_rvt nfin=4
Nmatch_pload down_gate match_pmirror VSS VSS nmos_rvt nfin=4
* Set the matching loop's dominant pole
* also holds down_gate against the kicks of the steering switches
Cmatch down_gate VSS {200f*cscale}

* Hold the dump node at VCTRL
* two reference units of tail current a half, so that both halves together can source or sink I_cp
* Split into N-input and P-input halves as above, connected as a unity-gain follower.
Ndump_ntail1 dump_ntail_mid tail_ref VSS VSS nmos_rvt nfin=10
Ndump_ntail2 dump_ntail tail_ref dump_ntail_mid VSS nmos_rvt nfin=10
Ndump_nplus dump_nmirror VCTRL dump_ntail VSS nmos_slvt nfin=4
Ndump_nminus dump dump dump_ntail VSS nmos_slvt nfin=4
Ndump_nload_diode dump_nmirror dump_nmirror VDD VDD pmos_slvt nfin=4
Ndump_nload dump dump_nmirror VDD VDD pmos_slvt nfin=4
Ndump_ptail1 dump_ptail_mid up_ref VDD VDD pmos_rvt nfin=20
Ndump_ptail2 dump_ptail up_ref dump_ptail_mid VDD pmos_rvt nfin=20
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
Cw_pdacb0 pdacb0 VSS {cwire*wirescale}
Cw_pdacb1 pdacb1 VSS {cwire*wirescale}
Cw_pdacb2 pdacb2 VSS {cwire*wirescale}
Cw_pdacb3 pdacb3 VSS {cwire*wirescale}
Cw_bigb bigb VSS {cwire*wirescale}
Cw_bigb_1 bigb_1 VSS {cwire*wirescale}
Cw_bigb_2 bigb_2 VSS {cwire*wirescale}
Cw_big big VSS {cwire*wirescale}
Cw_smallb smallb VSS {cwire*wirescale}
Cw_smallb_1 smallb_1 VSS {cwire*wirescale}
Cw_smallb_2 smallb_2 VSS {cwire*wirescale}
Cw_small small VSS {cwire*wirescale}
Cw_calup calup VSS {cwire*wirescale}
Cw_calup_1 calup_1 VSS {cwire*wirescale}
Cw_calup_2 calup_2 VSS {cwire*wirescale}
Cw_calupb calupb VSS {cwire*wirescale}
Cw_caldn caldn VSS {cwire*wirescale}
Cw_caldn_1 caldn_1 VSS {cwire*wirescale}
Cw_caldn_2 caldn_2 VSS {cwire*wirescale}
Cw_caldnb caldnb VSS {cwire*wirescale}
Cw_gcalupb gcalupb VSS {cwire*wirescale}
Cw_gcaldnb gcaldnb VSS {cwire*wirescale}
Cw_scale0_mid scale0_mid VSS {cwire*wirescale}
Cw_scale0_extra_mid scale0_extra_mid VSS {cwire*wirescale}
Cw_scale0_gate scale0_gate VSS {cwire*wirescale}
Cw_scale1_gate scale1_gate VSS {cwire*wirescale}
Cw_scale2_gate scale2_gate VSS {cwire*wirescale}
Cw_scale3_gate scale3_gate VSS {cwire*wirescale}
Cw_diode_a diode_a VSS {cwire*wirescale}
Cw_diode_b diode_b VSS {cwire*wirescale}
Cw_diode_c diode_c VSS {cwire*wirescale}
Cw_up_ref up_ref VSS {cwire*wirescale}
Cw_tail_ref tail_ref VSS {cwire*wirescale}
Cw_up_big_gate up_big_gate VSS {cwire*wirescale}
Cw_up_small_gate up_small_gate VSS {cwire*wirescale}
Cw_up_common up_common VSS {cwire*wirescale}
Cw_down_big_gate down_big_gate VSS {cwire*wirescale}
Cw_down_small_gate down_small_gate VSS {cwire*wirescale}
Cw_down_common down_common VSS {cwire*wirescale}
Cw_gcal_up_gate gcal_up_gate VSS {cwire*wirescale}
Cw_gcal_up_common gcal_up_common VSS {cwire*wirescale}
Cw_gcal_down_gate gcal_down_gate VSS {cwire*wirescale}
Cw_gcal_down_common gcal_down_common VSS {cwire*wirescale}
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
Cw_diode_a_mid diode_a_mid VSS {cwire*wirescale}
Cw_scale1_mid scale1_mid VSS {cwire*wirescale}
Cw_scale1_extra_mid scale1_extra_mid VSS {cwire*wirescale}
Cw_diode_b_mid diode_b_mid VSS {cwire*wirescale}
Cw_scale2_mid scale2_mid VSS {cwire*wirescale}
Cw_scale2_extra_mid scale2_extra_mid VSS {cwire*wirescale}
Cw_diode_c_mid diode_c_mid VSS {cwire*wirescale}
Cw_scale3_mid scale3_mid VSS {cwire*wirescale}
Cw_scale3_extra_mid scale3_extra_mid VSS {cwire*wirescale}
Cw_up_ref_mid up_ref_mid VSS {cwire*wirescale}
Cw_tail_copy_mid tail_copy_mid VSS {cwire*wirescale}
Cw_tail_ref_mid tail_ref_mid VSS {cwire*wirescale}
Cw_up_big_mid up_big_mid VSS {cwire*wirescale}
Cw_up_small_mid up_small_mid VSS {cwire*wirescale}
Cw_down_big_mid down_big_mid VSS {cwire*wirescale}
Cw_down_small_mid down_small_mid VSS {cwire*wirescale}
Cw_gcal_up_mid gcal_up_mid VSS {cwire*wirescale}
Cw_gcal_down_mid gcal_down_mid VSS {cwire*wirescale}
Cw_replica_up_mid replica_up_mid VSS {cwire*wirescale}
Cw_replica_down_mid replica_down_mid VSS {cwire*wirescale}
Cw_match_ntail_mid match_ntail_mid VSS {cwire*wirescale}
Cw_match_ptail_mid match_ptail_mid VSS {cwire*wirescale}
Cw_dump_ntail_mid dump_ntail_mid VSS {cwire*wirescale}
Cw_dump_ptail_mid dump_ptail_mid VSS {cwire*wirescale}
Cw_vctrl VCTRL VSS {cwire*wirescale}

.ends cp
