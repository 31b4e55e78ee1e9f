.subckt ser2to1_pe even odd ck8 ck8b w0e0 w0e1 w0e2 w0e3 w0e4 w0e5 w0e6 w1e0 w1e1 w1e2 w2e0 w2e1 w2e2 main mainb post postb vdd vss

* LOCAL CLOCKS
xckin ck8 ck8_n vdd vss inv np=4 nn=3
xck ck8_n cka vdd vss inv np=8 nn=6
xckbin ck8b ck8b_n vdd vss inv np=4 nn=3
xckb ck8b_n ckab vdd vss inv np=8 nn=6
xlin ck8 lck_n vdd vss inv np=3 nn=2
xl lck_n lck vdd vss inv np=4 nn=3
xlbin ck8b lckb_n vdd vss inv np=3 nn=2
xlb lckb_n lckb vdd vss inv np=4 nn=3

* DATA HISTORY
* even and odd are taken on ck8 falling, at least 17 ps after their latest change
xef0 even ckab ef0 ef0b vdd vss pe_ff
xef1 ef0 ckab ef1 ef1b vdd vss pe_ff
xef2 ef1 ckab ef2 ef2b vdd vss pe_ff
xof0 odd ckab of0 of0b vdd vss pe_ff
xof1 of0 ckab of1 of1b vdd vss pe_ff
xof2 of1 ckab of2 of2b vdd vss pe_ff

* EVEN TCK
* D0..D-4 = E[k], O[k-1], E[k-1], O[k-2], E[k-2]. The register shares its edge with the history
* shift and takes the values before it, half a period ahead of the even launch.
xtckesame ef0 of1b ef0b of1 tcke_same vdd vss pe_aoi22
xtckediff0 ef0 ef1 ef0b ef1b tcke_diff0 vdd vss pe_aoi22
xtckeor0 tcke_same tcke_diff0 tcke_raw0 vdd vss pe_nor2
xtckereg0 tcke_raw0 ckab tcke0 tcke0b vdd vss pe_ff
xtckediff1 ef0 of2 ef0b of2b tcke_diff1 vdd vss pe_aoi22
xtckeor1 tcke_same tcke_diff1 tcke_raw1 vdd vss pe_nor2
xtckereg1 tcke_raw1 ckab tcke1 tcke1b vdd vss pe_ff
xtckediff2 ef0 ef2 ef0b ef2b tcke_diff2 vdd vss pe_aoi22
xtckeor2 tcke_same tcke_diff2 tcke_raw2 vdd vss pe_nor2
xtckereg2 tcke_raw2 ckab tcke2 tcke2b vdd vss pe_ff

* ODD TCK
* D0..D-4 = O[k], E[k], O[k-1], E[k-1], O[k-2], taken before the history shift like the even TCK.
* A latch open while ck8 is high passes it on half a period later, because a register on ck8
* rising would leave the AOI and NOR only half a period to settle, which fails at ss.
xtckosame of0 ef0b of0b ef0 tcko_same vdd vss pe_aoi22
xtckodiff0 of0 of1 of0b of1b tcko_diff0 vdd vss pe_aoi22
xtckoor0 tcko_same tcko_diff0 tcko_raw0 vdd vss pe_nor2
xtckoreg0 tcko_raw0 ckab tcko_early0 tcko_early0b vdd vss pe_ff
xtckohold0 tcko_early0 cka ckab tcko0 tcko0b vdd vss pe_latch
xtckodiff1 of0 ef1 of0b ef1b tcko_diff1 vdd vss pe_aoi22
xtckoor1 tcko_same tcko_diff1 tcko_raw1 vdd vss pe_nor2
xtckoreg1 tcko_raw1 ckab tcko_early1 tcko_early1b vdd vss pe_ff
xtckohold1 tcko_early1 cka ckab tcko1 tcko1b vdd vss pe_latch
xtckodiff2 of0 of2 of0b of2b tcko_diff2 vdd vss pe_aoi22
xtckoor2 tcko_same tcko_diff2 tcko_raw2 vdd vss pe_nor2
xtckoreg2 tcko_raw2 ckab tcko_early2 tcko_early2b vdd vss pe_ff
xtckohold2 tcko_early2 cka ckab tcko2 tcko2b vdd vss pe_latch

* EVEN LINE
* The launch is an active-low pulse from the ck8 rising edge. It must outlast the full reach, which
* narrows it, and end before the other line's pulse and the TCK register change. The delay that sets
* its width must also stay below the ck8 high time at every corner and wire load, or the pulse forms
* from the previous ck8 phase and starts late and narrow. Three 2-fin inverters give 16 ps at ff,
* 23 ps at tt, 33 ps at ss and 41 ps at ss with doubled wires, where five 1-fin ones took 70 and 92 ps.
xpd1e lck ed1 vdd vss inv np=2 nn=2
xpd2e ed1 ed2 vdd vss inv np=2 nn=2
xpd3e ed2 ed3 vdd vss inv np=2 nn=2
xpge lck ed3 en0 vdd vss pe_nand2 np=6 nn=12
xst1e en0 en1 vdd vss inv np=10 nn=10
xst2e en1 en2 vdd vss inv np=6 nn=6
xuen0w00 en0 tcke0 w0e0 vdd vss pe_unitp nv=5
xuen0w03 en0 tcke0 w0e3 vdd vss pe_unitp nv=5
xuen0w06 en0 tcke0 w0e6 vdd vss pe_unitp nv=5
xuen0w10 en0 tcke1 w1e0 vdd vss pe_unitp nv=5
xuen0w20 en0 tcke2 w2e0 vdd vss pe_unitp nv=5
xuen1w01 en1 tcke0b w0e1 vdd vss pe_unitn nv=4
xuen1w04 en1 tcke0b w0e4 vdd vss pe_unitn nv=4
xuen1w11 en1 tcke1b w1e1 vdd vss pe_unitn nv=4
xuen1w21 en1 tcke2b w2e1 vdd vss pe_unitn nv=4
xuen2w02 en2 tcke0 w0e2 vdd vss pe_unitp nv=8
xuen2w05 en2 tcke0 w0e5 vdd vss pe_unitp nv=8
xuen2w12 en2 tcke1 w1e2 vdd vss pe_unitp nv=8
xuen2w22 en2 tcke2 w2e2 vdd vss pe_unitp nv=8

* ODD LINE
xpd1o lckb od1 vdd vss inv np=2 nn=2
xpd2o od1 od2 vdd vss inv np=2 nn=2
xpd3o od2 od3 vdd vss inv np=2 nn=2
xpgo lckb od3 on0 vdd vss pe_nand2 np=6 nn=12
xst1o on0 on1 vdd vss inv np=10 nn=10
xst2o on1 on2 vdd vss inv np=6 nn=6
xuon0w00 on0 tcko0 w0e0 vdd vss pe_unitp nv=5
xuon0w03 on0 tcko0 w0e3 vdd vss pe_unitp nv=5
xuon0w06 on0 tcko0 w0e6 vdd vss pe_unitp nv=5
xuon0w10 on0 tcko1 w1e0 vdd vss pe_unitp nv=5
xuon0w20 on0 tcko2 w2e0 vdd vss pe_unitp nv=5
xuon1w01 on1 tcko0b w0e1 vdd vss pe_unitn nv=4
xuon1w04 on1 tcko0b w0e4 vdd vss pe_unitn nv=4
xuon1w11 on1 tcko1b w1e1 vdd vss pe_unitn nv=4
xuon1w21 on1 tcko2b w2e1 vdd vss pe_unitn nv=4
xuon2w02 on2 tcko0 w0e2 vdd vss pe_unitp nv=8
xuon2w05 on2 tcko0 w0e5 vdd vss pe_unitp nv=8
xuon2w12 on2 tcko1 w1e2 vdd vss pe_unitp nv=8
xuon2w22 on2 tcko2 w2e2 vdd vss pe_unitp nv=8

* SELECT
* The set-reset pair must flip within a pulse that the full reach has narrowed, so it has 4 fins.
xsrs en2 selo_raw sele_raw vdd vss pe_nand2 np=4 nn=4
xsrr on2 sele_raw selo_raw vdd vss pe_nand2 np=4 nn=4
xsb1 sele_raw sel_n vdd vss inv np=4 nn=4  $ twice the cross-coupled pair, so it wins quickly
* cross-coupled pair pulls sel and selb edges together
xsx1 sel_n selb_n vdd vss inv np=2 nn=2
xsx2 selb_n sel_n vdd vss inv np=2 nn=2
xsb2 sel_n sel vdd vss inv np=8 nn=8  $ four muxes and four latch clocks
xsc1 selo_raw selb_n vdd vss inv np=4 nn=4  $ as xsb1
xsc2 selb_n selb vdd vss inv np=8 nn=8  $ as xsb2

* DATA LATCHES
* Each data latch opens on the other phase's select, so main changes only on its own select edge.
* Odd data waits half a period in odl, so the even select takes it mid-window.
* The window is a UI less the reach. The four select latches have 4-fin stages, because with 2 fins
* the keeper restored the old bit at ss when the window closed before the output had flipped.
xodl of1 cka ckab odl odlb vdd vss pe_latch nd=2 no=2
xae ef1 selb sel ae aeb vdd vss pe_latch nd=4 no=4
xbe ae sel selb be beb vdd vss pe_latch nd=4 no=4
xao odl sel selb ao aob vdd vss pe_latch nd=4 no=4
xbo ao selb sel bo bob vdd vss pe_latch nd=4 no=4

* OUTPUT MUX
xmm ao ae sel selb mux_mainb vdd vss pe_cmux
xmmb aob aeb sel selb mux_main vdd vss pe_cmux
xmp be bo sel selb mux_postb vdd vss pe_cmux
xmpb beb bob sel selb mux_post vdd vss pe_cmux
xomb mux_main mainb vdd vss inv np=4 nn=3
xom mux_mainb main vdd vss inv np=4 nn=3
xopb mux_post postb vdd vss inv np=4 nn=3
xop mux_postb post vdd vss inv np=4 nn=3

* WIRE LOADS
Cw_ck8_n ck8_n vss {cwire*cfac}
Cw_cka cka vss {cwire*cfac}
Cw_ck8b_n ck8b_n vss {cwire*cfac}
Cw_ckab ckab vss {cwire*cfac}
Cw_lck_n lck_n vss {cwire*cfac}
Cw_lck lck vss {cwire*cfac}
Cw_lckb_n lckb_n vss {cwire*cfac}
Cw_lckb lckb vss {cwire*cfac}
Cw_ef0 ef0 vss {cwire*cfac}
Cw_ef0b ef0b vss {cwire*cfac}
Cw_ef1 ef1 vss {cwire*cfac}
Cw_ef1b ef1b vss {cwire*cfac}
Cw_ef2 ef2 vss {cwire*cfac}
Cw_ef2b ef2b vss {cwire*cfac}
Cw_of0 of0 vss {cwire*cfac}
Cw_of0b of0b vss {cwire*cfac}
Cw_of1 of1 vss {cwire*cfac}
Cw_of1b of1b vss {cwire*cfac}
Cw_of2 of2 vss {cwire*cfac}
Cw_of2b of2b vss {cwire*cfac}
Cw_tcke_same tcke_same vss {cwire*cfac}
Cw_tcke_diff0 tcke_diff0 vss {cwire*cfac}
Cw_tcke_raw0 tcke_raw0 vss {cwire*cfac}
Cw_tcke0 tcke0 vss {cwire*cfac}
Cw_tcke0b tcke0b vss {cwire*cfac}
Cw_tcke_diff1 tcke_diff1 vss {cwire*cfac}
Cw_tcke_raw1 tcke_raw1 vss {cwire*cfac}
Cw_tcke1 tcke1 vss {cwire*cfac}
Cw_tcke1b tcke1b vss {cwire*cfac}
Cw_tcke_diff2 tcke_diff2 vss {cwire*cfac}
Cw_tcke_raw2 tcke_raw2 vss {cwire*cfac}
Cw_tcke2 tcke2 vss {cwire*cfac}
Cw_tcke2b tcke2b vss {cwire*cfac}
Cw_tcko_same tcko_same vss {cwire*cfac}
Cw_tcko_diff0 tcko_diff0 vss {cwire*cfac}
Cw_tcko_raw0 tcko_raw0 vss {cwire*cfac}
Cw_tcko_early0 tcko_early0 vss {cwire*cfac}
Cw_tcko_early0b tcko_early0b vss {cwire*cfac}
Cw_tcko0 tcko0 vss {cwire*cfac}
Cw_tcko0b tcko0b vss {cwire*cfac}
Cw_tcko_diff1 tcko_diff1 vss {cwire*cfac}
Cw_tcko_raw1 tcko_raw1 vss {cwire*cfac}
Cw_tcko_early1 tcko_early1 vss {cwire*cfac}
Cw_tcko_early1b tcko_early1b vss {cwire*cfac}
Cw_tcko1 tcko1 vss {cwire*cfac}
Cw_tcko1b tcko1b vss {cwire*cfac}
Cw_tcko_diff2 tcko_diff2 vss {cwire*cfac}
Cw_tcko_raw2 tcko_raw2 vss {cwire*cfac}
Cw_tcko_early2 tcko_early2 vss {cwire*cfac}
Cw_tcko_early2b tcko_early2b vss {cwire*cfac}
Cw_tcko2 tcko2 vss {cwire*cfac}
Cw_tcko2b tcko2b vss {cwire*cfac}
Cw_ed1 ed1 vss {cwire*cfac}
Cw_ed2 ed2 vss {cwire*cfac}
Cw_ed3 ed3 vss {cwire*cfac}
Cw_en0 en0 vss {cwire*cfac}
Cw_en1 en1 vss {cwire*cfac}
Cw_en2 en2 vss {cwire*cfac}
Cw_od1 od1 vss {cwire*cfac}
Cw_od2 od2 vss {cwire*cfac}
Cw_od3 od3 vss {cwire*cfac}
Cw_on0 on0 vss {cwire*cfac}
Cw_on1 on1 vss {cwire*cfac}
Cw_on2 on2 vss {cwire*cfac}
Cw_selo_raw selo_raw vss {cwire*cfac}
Cw_sele_raw sele_raw vss {cwire*cfac}
Cw_sel_n sel_n vss {cwire*cfac}
Cw_selb_n selb_n vss {cwire*cfac}
Cw_sel sel vss {cwire*cfac}
Cw_selb selb vss {cwire*cfac}
Cw_odl odl vss {cwire*cfac}
Cw_odlb odlb vss {cwire*cfac}
Cw_ae ae vss {cwire*cfac}
Cw_aeb aeb vss {cwire*cfac}
Cw_be be vss {cwire*cfac}
Cw_beb beb vss {cwire*cfac}
Cw_ao ao vss {cwire*cfac}
Cw_aob aob vss {cwire*cfac}
Cw_bo bo vss {cwire*cfac}
Cw_bob bob vss {cwire*cfac}
Cw_mux_mainb mux_mainb vss {cwire*cfac}
Cw_mux_main mux_main vss {cwire*cfac}
Cw_mux_postb mux_postb vss {cwire*cfac}
Cw_mux_post mux_post vss {cwire*cfac}
.ends
