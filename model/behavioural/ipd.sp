* Injection phase detector, stand-in
.subckt ipd_model VDD VSS FBP FBN REFP REFN REFD DIV CHOP EARLY SLIP

* hold both flags low
BEARLY EARLY VSS V = 0
BSLIP SLIP VSS V = 0
.ends
