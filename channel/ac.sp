Channel S21 and S11 of one line between 50 ohm ports
.include header.spice
.include cells.spice
.include channel.sp

Vsource source 0 dc 1 ac 1
Rsource source inp 50
Rload outp 0 50
Rspare_in inn 0 50
Rspare_out outn 0 50
Xchannel inp inn outp outn channel

.control
set wr_singlescale
set wr_vecnames
op
wrdata channel_dc.txt v(source) v(inp) v(outp)
ac lin 4000 10Meg 40G
wrdata channel_ac.txt v(source) v(inp) v(outp)
.endc
.end
