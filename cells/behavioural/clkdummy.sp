* clkdummy, behavioural: no load, as the behavioural align and div2 put none on CKI and CKIb
.subckt clkdummy c cb vdd vss
Rc c cb 1G
.ends clkdummy
