Supply current sign: 0.7 V into 700 ohm plus a 16 GHz sine current, wrdata with vector names
Vdd vdd 0 0.7
Rload vdd 0 700
Iripple vdd 0 SIN(0 0.5m 16G)
Vdata data 0 PULSE(-0.2 0.2 100p 10p 10p 115p 250p)
Rdata data 0 1k
.tran 1p 300p
.control
set numdgt=10
set wr_vecnames
run
let vdiff = v(data)
wrdata supply.txt vdiff i(vdd)
.endc
.end
