Link budget: one line of the link with both pads, between 50 ohm ends
.include channel.sp

Vsource source 0 dc 1 ac 1
Rsource source inp 50
Cpad_near inp 0 150f
Xchannel inp inn outp outn channel
Cpad_far outp 0 150f
Rload outp 0 50
Rspare_in inn 0 50
Rspare_out outn 0 50

.control
set wr_singlescale
set wr_vecnames
op
wrdata link_dc.txt v(source) v(inp) v(outp)
ac lin 4000 10Meg 40G
wrdata link_ac.txt v(source) v(inp) v(outp)
.endc
.end
