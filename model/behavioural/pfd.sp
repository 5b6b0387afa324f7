* Phase-frequency detector, model
.subckt pfd_model VDD VSS REF DIV UP UPB DN DNB
.func level(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.02))}

* UP flip-flop, master and slave
Bup_master VSS up_master I = 1m*((1-level(V(REF,VSS)))*(1-V(clear))*(1-V(up_master))-V(clear)*V(up_master))
Bup_slave VSS up_slave I = 1m*(level(V(REF,VSS))*(1-V(clear))*(V(up_master)-V(up_slave))-V(clear)*V(up_slave))

* DN flip-flop, master and slave
Bdn_master VSS dn_master I = 1m*((1-level(V(DIV,VSS)))*(1-V(clear))*(1-V(dn_master))-V(clear)*V(dn_master))
Bdn_slave VSS dn_slave I = 1m*(level(V(DIV,VSS))*(1-V(clear))*(V(dn_master)-V(dn_slave))-V(clear)*V(dn_slave))

Cup_master up_master VSS 1f
Cup_slave up_slave VSS 1f
Cdn_master dn_master VSS 1f
Cdn_slave dn_slave VSS 1f
Rup_master up_master VSS 1e12
Rup_slave up_slave VSS 1e12
Rdn_master dn_master VSS 1e12
Rdn_slave dn_slave VSS 1e12

* clear both a reset delay after both are set, through an RC of 20 ps / ln 2
Bboth VSS both I = 1m*(V(up_slave)*V(dn_slave)-V(both))
Cboth both VSS {pfd_reset_ps*1e-15/0.6931}
Bclear clear VSS V = 0.5*(1+tanh((V(both)-0.5)/0.05))

* outputs
BUP UP VSS V = V(VDD,VSS)*0.5*(1+tanh((V(up_slave)-0.5)/0.1))
BUPB UPB VSS V = V(VDD,VSS)-V(UP,VSS)
BDN DN VSS V = V(VDD,VSS)*0.5*(1+tanh((V(dn_slave)-0.5)/0.1))
BDNB DNB VSS V = V(VDD,VSS)-V(DN,VSS)
.ends
