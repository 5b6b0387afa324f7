* Clock buffer, model
.subckt clkbuf_model VDD VSS IN OUT
BOUT OUT VSS V = V(VDD,VSS)*0.5*(1+tanh((V(IN,VSS)-0.5*V(VDD,VSS))/0.2))
.ends
