moth-inject cold start, behavioural model with mdll_ctrl co-simulated

* timing trains
* The REF edges fall at t0 + k * tref. The detectors sample just before each edge and injection
* resets the ring just after it, so the logic clock and the pump window come later in the cycle.
VCLK clk 0 PULSE(0 {vdd} {t0 + clk_at} {edge} {edge} {tref / 2 - edge} {tref})
VSAMP samp 0 PULSE(0 {vdd} {t0 - 40p} {edge} {edge} {35p - edge} {tref})
VRST rst 0 PULSE(0 {vdd} {t0 + 5p} {edge} {edge} {35p - edge} {tref})
VPW pw 0 PULSE(0 {vdd} {t0 + 100p} {edge} {edge} {width - edge} {tref})
VARM arm 0 PULSE(0 {vdd} {t0 - 150p} {edge} {edge} {tref / 2 - edge} {tref})
VRET ret 0 PULSE(0 {vdd} {t0 + clk_at + tref / 2} {edge} {edge} {tref / 2 - edge} {tref})

* reset release and the NDIV write on the first clock after it
VRSTN rstn 0 PWL(0 0 {release} 0 {release + edge} {vdd})
VWR wr 0 PWL(0 0 {release + 0.2 * tref} 0 {release + 0.2 * tref + edge} {write * vdd}
+ {release + 0.75 * tref} {write * vdd} {release + 0.75 * tref + edge} 0)
ERD rd 0 vdd wr 1
VDD vdd 0 {vdd}
VLO lo 0 0
VS2 s2 0 {s2 * vdd}
VS1 s1 0 {s1 * vdd}
VS0 s0 0 {s0 * vdd}

* into the digital domain
Ain [clk rstn samp arm ret wr rd lo aq3 aq2 aq1 aq0 acarry earlyraw slipraw s2 s1 s0]
+ [dclk drstn dsamp darm dret dwr drd dlo dq3 dq2 dq1 dq0 dcarry dearlyraw dslipraw ds2 ds1 ds0] todigital
.model todigital adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* EARLY and SLIP retimed on REFD's falling edge
Aearly dearlyraw dret NULL NULL dearly NULL flop
Aslip dslipraw dret NULL NULL dslip NULL flop
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* control logic
* The bench adds the d_cosim line, its ports in the order that the built library lists them.
.model control d_cosim simulation="./ctrl_wrap.so" delay=1p

* skip phase, held in reset while SKIP is low, so the first armed cycle is skipped
Askipn dskip dskipn inverter
Askip dskipb darm NULL dskipn dskipq dskipb flop
Ainj [dinjen dskipb] dinj and
.model inverter d_inverter rise_delay=1p fall_delay=1p
.model and d_and rise_delay=1p fall_delay=1p

* back to levels
Aout [dlocked dcalfail dbiasen dforce dpreset dacq dcpen dgcalup dgcaldn dcnten dinj
+ dn2 dn1 dn0 db4 db3 db2 db1 db0 dp3 dp2 dp1 dp0 dd4 dd3 dd2 dd1 dd0 dt5 dt4 dt3 dt2 dt1 dt0
+ dr3 dr2 dr1 dr0]
+ [locked calfail biasen force preset acq cpen gcalup gcaldn cnten inj
+ n2 n1 n0 b4 b3 b2 b1 b0 p3 p2 p1 p0 d4 d3 d2 d1 d0 t5 t4 t3 t2 t1 t0
+ r3 r2 r1 r0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=5p t_fall=5p

* ring, prescaler and detectors
* The bench adds VJIT, the seeded decision jitter of each REF cycle.
Nring 0 b4 b3 b2 b1 b0 n2 n1 n0 t5 t4 t3 t2 t1 t0 d4 d3 d2 d1 d0 vctrl biasen force cnten inj
+ samp rst err earlyraw slipraw aq3 aq2 aq1 aq0 acarry run jit ringmodel

* pump and filter
Npump 0 vctrl zero err pw p3 p2 p1 p0 acq preset cpen gcalup gcaldn run pumpmodel

.options method=trap reltol=1e-4 abstol=1e-15 chgtol=1e-20 vntol=1e-6
.end
