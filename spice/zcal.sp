.subckt zcal cal_pu0 cal_pu1 cal_pu2 cal_pu3 cal_pu4 cal_pu5 cal_pu6 cal_pu7 cal_pu8 cal_pu9 cal_pu10 cal_pu11
+ cal_pu12 cal_pu13 cal_pu14 cal_pu15 cal_pu16 cal_pu17 cal_pu18 cal_pu19 cal_pu20 cal_pu21 cal_pu22 cal_pu23
+ cal_pu24 cal_pu25 cal_pu26 cal_pu27 cal_pu28 cal_pu29 cal_pu30 cal_pu31 cal_pu32 cal_pu33 cal_pu34 cal_pu35
+ cal_pu36 cal_pu37 cal_pu38 cal_pu39 cal_pu40 cal_pu41 cal_pu42 cal_pu43 cal_pu44 cal_pu45 cal_pu46 cal_pu47
+ cal_pu48 cal_pu49 cal_pu50 cal_pu51 cal_pu52 cal_pu53 cal_pu54 cal_pu55 cal_pu56 cal_pu57 cal_pu58 cal_pu59
+ cal_pu60 cal_pu61 cal_pu62 cal_pu63 cal_pu64 cal_pu65 cal_pu66 cal_pu67 cal_pu68 cal_pu69 cal_pu70 cal_pu71
+ cal_pu72 cal_pu73 cal_pu74 cal_pu75 cal_pu76 cal_pu77 cal_pu78 cal_pu79 cal_pu80 cal_pu81 cal_pu82 cal_pu83
+ cal_pu84 cal_pu85 cal_pu86 cal_pu87 cal_pu88 cal_pu89 cal_pu90 cal_pu91 cal_pu92 cal_pu93 cal_pu94 cal_pu95
+ cal_pu96 cal_pu97 cal_pu98 cal_pu99 cal_pu100 cal_pu101 cal_pu102 cal_pu103 cal_pu104 cal_pu105 cal_pu106
+ cal_pu107 cal_pu108 cal_pu109 cal_pu110 cal_pu111 cal_pu112 cal_pu113 cal_pu114 cal_pu115 cal_pu116
+ cal_pu117 cal_pu118 cal_pu119 cal_pu120 cal_pu121 cal_pu122 cal_pu123 cal_pu124 cal_pu125 cal_pu126
+ cal_pu127 cal_pu128 cal_pu129 cal_pu130 cal_pu131 cal_pu132 cal_pu133 cal_pu134 cal_pu135 cal_pu136
+ cal_pu137 cal_pu138 cal_pu139 cal_pu140 cal_pu141 cal_pu142 cal_pu143 cal_pu144 cal_pu145 cal_pu146
+ cal_pu147 cal_pu148 cal_pu149 cal_pd0 cal_pd1 cal_pd2 cal_pd3 cal_pd4 cal_pd5 cal_pd6 cal_pd7 cal_pd8
+ cal_pd9 cal_pd10 cal_pd11 cal_pd12 cal_pd13 cal_pd14 cal_pd15 cal_pd16 cal_pd17 cal_pd18 cal_pd19 cal_pd20
+ cal_pd21 cal_pd22 cal_pd23 cal_pd24 cal_pd25 cal_pd26 cal_pd27 cal_pd28 cal_pd29 cal_pd30 cal_pd31 cal_pd32
+ cal_pd33 cal_pd34 cal_pd35 cal_pd36 cal_pd37 cal_pd38 cal_pd39 cal_pd40 cal_pd41 cal_pd42 cal_pd43 cal_pd44
+ cal_pd45 cal_pd46 cal_pd47 cal_pd48 cal_pd49 cal_pd50 cal_pd51 cal_pd52 cal_pd53 cal_pd54 cal_pd55 cal_pd56
+ cal_pd57 cal_pd58 cal_pd59 cal_pd60 cal_pd61 cal_pd62 cal_pd63 cal_pd64 cal_pd65 cal_pd66 cal_pd67 cal_pd68
+ cal_pd69 cal_pd70 cal_pd71 cal_pd72 cal_pd73 cal_pd74 cal_pd75 cal_pd76 cal_pd77 cal_pd78 cal_pd79 cal_pd80
+ cal_pd81 cal_pd82 cal_pd83 cal_pd84 cal_pd85 cal_pd86 cal_pd87 cal_pd88 cal_pd89 cal_pd90 cal_pd91 cal_pd92
+ cal_pd93 cal_pd94 cal_pd95 cal_pd96 cal_pd97 cal_pd98 cal_pd99 cal_pd100 cal_pd101 cal_pd102 cal_pd103
+ cal_pd104 cal_pd105 cal_pd106 cal_pd107 cal_pd108 cal_pd109 cal_pd110 cal_pd111 cal_pd112 cal_pd113
+ cal_pd114 cal_pd115 cal_pd116 cal_pd117 cal_pd118 cal_pd119 cal_pd120 cal_pd121 cal_pd122 cal_pd123
+ cal_pd124 cal_pd125 cal_pd126 cal_pd127 cal_pd128 cal_pd129 cal_pd130 cal_pd131 cal_pd132 cal_pd133
+ cal_pd134 cal_pd135 cal_pd136 cal_pd137 cal_pd138 cal_pd139 cal_pd140 cal_pd141 cal_pd142 cal_pd143
+ cal_pd144 cal_pd145 cal_pd146 cal_pd147 cal_pd148 cal_pd149 cal_en cal_leg cal_swap cmp_clk cmp_out rref_a
+ rref_b vdrv vss

* CONTROL
xlogic cal_en cal_leg cal_swap cmp_clk en enb leg legb swap swapb clk vdrv vss zcal_logic

* REPLICA
* The driver itself at D = 1 and deemph 0: its padp pull-up is the pull-up replica and its padn
* pull-down the pull-down replica. With cal_en low, main is low and both pads sit at vss, so no
* current flows through the reference. The supply is called vdrv in this level, because ngspice
* rewrites a node named vdd on an instance line this long into the parameter {vdd}.
xreplica en vss vss vss rref_a rref_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss cal_pu0
+ cal_pu1 cal_pu2 cal_pu3 cal_pu4 cal_pu5 cal_pu6 cal_pu7 cal_pu8 cal_pu9 cal_pu10 cal_pu11 cal_pu12 cal_pu13
+ cal_pu14 cal_pu15 cal_pu16 cal_pu17 cal_pu18 cal_pu19 cal_pu20 cal_pu21 cal_pu22 cal_pu23 cal_pu24 cal_pu25
+ cal_pu26 cal_pu27 cal_pu28 cal_pu29 cal_pu30 cal_pu31 cal_pu32 cal_pu33 cal_pu34 cal_pu35 cal_pu36 cal_pu37
+ cal_pu38 cal_pu39 cal_pu40 cal_pu41 cal_pu42 cal_pu43 cal_pu44 cal_pu45 cal_pu46 cal_pu47 cal_pu48 cal_pu49
+ cal_pu50 cal_pu51 cal_pu52 cal_pu53 cal_pu54 cal_pu55 cal_pu56 cal_pu57 cal_pu58 cal_pu59 cal_pu60 cal_pu61
+ cal_pu62 cal_pu63 cal_pu64 cal_pu65 cal_pu66 cal_pu67 cal_pu68 cal_pu69 cal_pu70 cal_pu71 cal_pu72 cal_pu73
+ cal_pu74 cal_pu75 cal_pu76 cal_pu77 cal_pu78 cal_pu79 cal_pu80 cal_pu81 cal_pu82 cal_pu83 cal_pu84 cal_pu85
+ cal_pu86 cal_pu87 cal_pu88 cal_pu89 cal_pu90 cal_pu91 cal_pu92 cal_pu93 cal_pu94 cal_pu95 cal_pu96 cal_pu97
+ cal_pu98 cal_pu99 cal_pu100 cal_pu101 cal_pu102 cal_pu103 cal_pu104 cal_pu105 cal_pu106 cal_pu107 cal_pu108
+ cal_pu109 cal_pu110 cal_pu111 cal_pu112 cal_pu113 cal_pu114 cal_pu115 cal_pu116 cal_pu117 cal_pu118
+ cal_pu119 cal_pu120 cal_pu121 cal_pu122 cal_pu123 cal_pu124 cal_pu125 cal_pu126 cal_pu127 cal_pu128
+ cal_pu129 cal_pu130 cal_pu131 cal_pu132 cal_pu133 cal_pu134 cal_pu135 cal_pu136 cal_pu137 cal_pu138
+ cal_pu139 cal_pu140 cal_pu141 cal_pu142 cal_pu143 cal_pu144 cal_pu145 cal_pu146 cal_pu147 cal_pu148
+ cal_pu149 cal_pd0 cal_pd1 cal_pd2 cal_pd3 cal_pd4 cal_pd5 cal_pd6 cal_pd7 cal_pd8 cal_pd9 cal_pd10 cal_pd11
+ cal_pd12 cal_pd13 cal_pd14 cal_pd15 cal_pd16 cal_pd17 cal_pd18 cal_pd19 cal_pd20 cal_pd21 cal_pd22 cal_pd23
+ cal_pd24 cal_pd25 cal_pd26 cal_pd27 cal_pd28 cal_pd29 cal_pd30 cal_pd31 cal_pd32 cal_pd33 cal_pd34 cal_pd35
+ cal_pd36 cal_pd37 cal_pd38 cal_pd39 cal_pd40 cal_pd41 cal_pd42 cal_pd43 cal_pd44 cal_pd45 cal_pd46 cal_pd47
+ cal_pd48 cal_pd49 cal_pd50 cal_pd51 cal_pd52 cal_pd53 cal_pd54 cal_pd55 cal_pd56 cal_pd57 cal_pd58 cal_pd59
+ cal_pd60 cal_pd61 cal_pd62 cal_pd63 cal_pd64 cal_pd65 cal_pd66 cal_pd67 cal_pd68 cal_pd69 cal_pd70 cal_pd71
+ cal_pd72 cal_pd73 cal_pd74 cal_pd75 cal_pd76 cal_pd77 cal_pd78 cal_pd79 cal_pd80 cal_pd81 cal_pd82 cal_pd83
+ cal_pd84 cal_pd85 cal_pd86 cal_pd87 cal_pd88 cal_pd89 cal_pd90 cal_pd91 cal_pd92 cal_pd93 cal_pd94 cal_pd95
+ cal_pd96 cal_pd97 cal_pd98 cal_pd99 cal_pd100 cal_pd101 cal_pd102 cal_pd103 cal_pd104 cal_pd105 cal_pd106
+ cal_pd107 cal_pd108 cal_pd109 cal_pd110 cal_pd111 cal_pd112 cal_pd113 cal_pd114 cal_pd115 cal_pd116
+ cal_pd117 cal_pd118 cal_pd119 cal_pd120 cal_pd121 cal_pd122 cal_pd123 cal_pd124 cal_pd125 cal_pd126
+ cal_pd127 cal_pd128 cal_pd129 cal_pd130 cal_pd131 cal_pd132 cal_pd133 cal_pd134 cal_pd135 cal_pd136
+ cal_pd137 cal_pd138 cal_pd139 cal_pd140 cal_pd141 cal_pd142 cal_pd143 cal_pd144 cal_pd145 cal_pd146
+ cal_pd147 cal_pd148 cal_pd149 vdrv vss sst_driver

* BRIDGE AND COMPARATOR
xbridge en enb leg legb swap swapb rref_a rref_b inp inn vdrv vss zcal_bridge
xcomparator inp inn clk leg cmp_out outn vdrv vss strongarm

* WIRE LOADS
Cw_en en vss {cwire*cfac}
Cw_enb enb vss {cwire*cfac}
Cw_leg leg vss {cwire*cfac}
Cw_legb legb vss {cwire*cfac}
Cw_swap swap vss {cwire*cfac}
Cw_swapb swapb vss {cwire*cfac}
Cw_clk clk vss {cwire*cfac}
Cw_inp inp vss {cwire*cfac}
Cw_inn inn vss {cwire*cfac}
Cw_outn outn vss {cwire*cfac}
.ends zcal
