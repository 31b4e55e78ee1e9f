Channel pulse response of one line to a 62.5 ps pulse through 50 ohm
.include header.spice
.include cells.spice
.include channel.sp

* 20 ps ramps give 12 ps from 20 to 80 percent, and 62.5 ps at half height
Vsource source 0 pwl(0 0 100p 0 120p 1 162.5p 1 182.5p 0)
Rsource source inp 50
Rload outp 0 50
Rspare_in inn 0 50
Rspare_out outn 0 50
Xchannel inp inn outp outn channel

.control
set wr_singlescale
set wr_vecnames
tran 1p 8n
wrdata channel_pulse.txt v(source) v(inp) v(outp)
rusage all
.endc
.end
