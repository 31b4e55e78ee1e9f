.subckt sst_driver main mainb post postb padp padn ps0 ps1 ps2 ps3 ps4 ps5 ps6 ps7 ps8 ps9 ps10 ps11 ps12 ps13
+ ps14 ps15 pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 pu9 pu10 pu11 pu12 pu13 pu14 pu15 pu16 pu17 pu18 pu19 pu20
+ pu21 pu22 pu23 pu24 pu25 pu26 pu27 pu28 pu29 pu30 pu31 pu32 pu33 pu34 pu35 pu36 pu37 pu38 pu39 pu40 pu41
+ pu42 pu43 pu44 pu45 pu46 pu47 pu48 pu49 pu50 pu51 pu52 pu53 pu54 pu55 pu56 pu57 pu58 pu59 pu60 pu61 pu62
+ pu63 pu64 pu65 pu66 pu67 pu68 pu69 pu70 pu71 pu72 pu73 pu74 pu75 pu76 pu77 pu78 pu79 pu80 pu81 pu82 pu83
+ pu84 pu85 pu86 pu87 pu88 pu89 pu90 pu91 pu92 pu93 pu94 pu95 pu96 pu97 pu98 pu99 pu100 pu101 pu102 pu103
+ pu104 pu105 pu106 pu107 pu108 pu109 pu110 pu111 pu112 pu113 pu114 pu115 pu116 pu117 pu118 pu119 pu120 pu121
+ pu122 pu123 pu124 pu125 pu126 pu127 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pd16 pd17 pd18 pd19 pd20 pd21 pd22 pd23 pd24 pd25 pd26 pd27 pd28 pd29 pd30 pd31 pd32 pd33 pd34 pd35 pd36
+ pd37 pd38 pd39 pd40 pd41 pd42 pd43 pd44 pd45 pd46 pd47 pd48 pd49 pd50 pd51 pd52 pd53 pd54 pd55 pd56 pd57
+ pd58 pd59 pd60 pd61 pd62 pd63 pd64 pd65 pd66 pd67 pd68 pd69 pd70 pd71 pd72 pd73 pd74 pd75 pd76 pd77 pd78
+ pd79 pd80 pd81 pd82 pd83 pd84 pd85 pd86 pd87 pd88 pd89 pd90 pd91 pd92 pd93 pd94 pd95 pd96 pd97 pd98 pd99
+ pd100 pd101 pd102 pd103 pd104 pd105 pd106 pd107 pd108 pd109 pd110 pd111 pd112 pd113 pd114 pd115 pd116 pd117
+ pd118 pd119 pd120 pd121 pd122 pd123 pd124 pd125 pd126 pd127 vdd vss

* INPUT BUFFERS
* Each input sees one inverter of about 1.2 fF (8 GHz, tt). Its output fans out to one buffer in every segment.
Xinmain main gmain vdd vss inv np=14 nn=12
Xinmainb mainb gmainb vdd vss inv np=14 nn=12
Xinpost post gpost vdd vss inv np=14 nn=12
Xinpostb postb gpostb vdd vss inv np=14 nn=12

* SEGMENTS
* The p side takes main or postb, the n side mainb or post.
Xseg0 gmain gpostb gmainb gpost ps0 dp0 dn0 padp padn vdd vss drv_tap
Xseg1 gmain gpostb gmainb gpost ps1 dp1 dn1 padp padn vdd vss drv_tap
Xseg2 gmain gpostb gmainb gpost ps2 dp2 dn2 padp padn vdd vss drv_tap
Xseg3 gmain gpostb gmainb gpost ps3 dp3 dn3 padp padn vdd vss drv_tap
Xseg4 gmain gpostb gmainb gpost ps4 dp4 dn4 padp padn vdd vss drv_tap
Xseg5 gmain gpostb gmainb gpost ps5 dp5 dn5 padp padn vdd vss drv_tap
Xseg6 gmain gpostb gmainb gpost ps6 dp6 dn6 padp padn vdd vss drv_tap
Xseg7 gmain gpostb gmainb gpost ps7 dp7 dn7 padp padn vdd vss drv_tap
Xseg8 gmain gpostb gmainb gpost ps8 dp8 dn8 padp padn vdd vss drv_tap
Xseg9 gmain gpostb gmainb gpost ps9 dp9 dn9 padp padn vdd vss drv_tap
Xseg10 gmain gpostb gmainb gpost ps10 dp10 dn10 padp padn vdd vss drv_tap
Xseg11 gmain gpostb gmainb gpost ps11 dp11 dn11 padp padn vdd vss drv_tap
Xseg12 gmain gpostb gmainb gpost ps12 dp12 dn12 padp padn vdd vss drv_tap
Xseg13 gmain gpostb gmainb gpost ps13 dp13 dn13 padp padn vdd vss drv_tap
Xseg14 gmain gpostb gmainb gpost ps14 dp14 dn14 padp padn vdd vss drv_tap
Xseg15 gmain gpostb gmainb gpost ps15 dp15 dn15 padp padn vdd vss drv_tap

* TRIM UNITS
* Unit u sits in segment bitrev4(u mod 16), slot u div 16.
* slot 0
Xunit0 dp0 dn0 pu0 pd0 padp padn vdd vss drv_trim
Xunit1 dp8 dn8 pu1 pd1 padp padn vdd vss drv_trim
Xunit2 dp4 dn4 pu2 pd2 padp padn vdd vss drv_trim
Xunit3 dp12 dn12 pu3 pd3 padp padn vdd vss drv_trim
Xunit4 dp2 dn2 pu4 pd4 padp padn vdd vss drv_trim
Xunit5 dp10 dn10 pu5 pd5 padp padn vdd vss drv_trim
Xunit6 dp6 dn6 pu6 pd6 padp padn vdd vss drv_trim
Xunit7 dp14 dn14 pu7 pd7 padp padn vdd vss drv_trim
Xunit8 dp1 dn1 pu8 pd8 padp padn vdd vss drv_trim
Xunit9 dp9 dn9 pu9 pd9 padp padn vdd vss drv_trim
Xunit10 dp5 dn5 pu10 pd10 padp padn vdd vss drv_trim
Xunit11 dp13 dn13 pu11 pd11 padp padn vdd vss drv_trim
Xunit12 dp3 dn3 pu12 pd12 padp padn vdd vss drv_trim
Xunit13 dp11 dn11 pu13 pd13 padp padn vdd vss drv_trim
Xunit14 dp7 dn7 pu14 pd14 padp padn vdd vss drv_trim
Xunit15 dp15 dn15 pu15 pd15 padp padn vdd vss drv_trim
* slot 1
Xunit16 dp0 dn0 pu16 pd16 padp padn vdd vss drv_trim
Xunit17 dp8 dn8 pu17 pd17 padp padn vdd vss drv_trim
Xunit18 dp4 dn4 pu18 pd18 padp padn vdd vss drv_trim
Xunit19 dp12 dn12 pu19 pd19 padp padn vdd vss drv_trim
Xunit20 dp2 dn2 pu20 pd20 padp padn vdd vss drv_trim
Xunit21 dp10 dn10 pu21 pd21 padp padn vdd vss drv_trim
Xunit22 dp6 dn6 pu22 pd22 padp padn vdd vss drv_trim
Xunit23 dp14 dn14 pu23 pd23 padp padn vdd vss drv_trim
Xunit24 dp1 dn1 pu24 pd24 padp padn vdd vss drv_trim
Xunit25 dp9 dn9 pu25 pd25 padp padn vdd vss drv_trim
Xunit26 dp5 dn5 pu26 pd26 padp padn vdd vss drv_trim
Xunit27 dp13 dn13 pu27 pd27 padp padn vdd vss drv_trim
Xunit28 dp3 dn3 pu28 pd28 padp padn vdd vss drv_trim
Xunit29 dp11 dn11 pu29 pd29 padp padn vdd vss drv_trim
Xunit30 dp7 dn7 pu30 pd30 padp padn vdd vss drv_trim
Xunit31 dp15 dn15 pu31 pd31 padp padn vdd vss drv_trim
* slot 2
Xunit32 dp0 dn0 pu32 pd32 padp padn vdd vss drv_trim
Xunit33 dp8 dn8 pu33 pd33 padp padn vdd vss drv_trim
Xunit34 dp4 dn4 pu34 pd34 padp padn vdd vss drv_trim
Xunit35 dp12 dn12 pu35 pd35 padp padn vdd vss drv_trim
Xunit36 dp2 dn2 pu36 pd36 padp padn vdd vss drv_trim
Xunit37 dp10 dn10 pu37 pd37 padp padn vdd vss drv_trim
Xunit38 dp6 dn6 pu38 pd38 padp padn vdd vss drv_trim
Xunit39 dp14 dn14 pu39 pd39 padp padn vdd vss drv_trim
Xunit40 dp1 dn1 pu40 pd40 padp padn vdd vss drv_trim
Xunit41 dp9 dn9 pu41 pd41 padp padn vdd vss drv_trim
Xunit42 dp5 dn5 pu42 pd42 padp padn vdd vss drv_trim
Xunit43 dp13 dn13 pu43 pd43 padp padn vdd vss drv_trim
Xunit44 dp3 dn3 pu44 pd44 padp padn vdd vss drv_trim
Xunit45 dp11 dn11 pu45 pd45 padp padn vdd vss drv_trim
Xunit46 dp7 dn7 pu46 pd46 padp padn vdd vss drv_trim
Xunit47 dp15 dn15 pu47 pd47 padp padn vdd vss drv_trim
* slot 3
Xunit48 dp0 dn0 pu48 pd48 padp padn vdd vss drv_trim
Xunit49 dp8 dn8 pu49 pd49 padp padn vdd vss drv_trim
Xunit50 dp4 dn4 pu50 pd50 padp padn vdd vss drv_trim
Xunit51 dp12 dn12 pu51 pd51 padp padn vdd vss drv_trim
Xunit52 dp2 dn2 pu52 pd52 padp padn vdd vss drv_trim
Xunit53 dp10 dn10 pu53 pd53 padp padn vdd vss drv_trim
Xunit54 dp6 dn6 pu54 pd54 padp padn vdd vss drv_trim
Xunit55 dp14 dn14 pu55 pd55 padp padn vdd vss drv_trim
Xunit56 dp1 dn1 pu56 pd56 padp padn vdd vss drv_trim
Xunit57 dp9 dn9 pu57 pd57 padp padn vdd vss drv_trim
Xunit58 dp5 dn5 pu58 pd58 padp padn vdd vss drv_trim
Xunit59 dp13 dn13 pu59 pd59 padp padn vdd vss drv_trim
Xunit60 dp3 dn3 pu60 pd60 padp padn vdd vss drv_trim
Xunit61 dp11 dn11 pu61 pd61 padp padn vdd vss drv_trim
Xunit62 dp7 dn7 pu62 pd62 padp padn vdd vss drv_trim
Xunit63 dp15 dn15 pu63 pd63 padp padn vdd vss drv_trim
* slot 4
Xunit64 dp0 dn0 pu64 pd64 padp padn vdd vss drv_trim
Xunit65 dp8 dn8 pu65 pd65 padp padn vdd vss drv_trim
Xunit66 dp4 dn4 pu66 pd66 padp padn vdd vss drv_trim
Xunit67 dp12 dn12 pu67 pd67 padp padn vdd vss drv_trim
Xunit68 dp2 dn2 pu68 pd68 padp padn vdd vss drv_trim
Xunit69 dp10 dn10 pu69 pd69 padp padn vdd vss drv_trim
Xunit70 dp6 dn6 pu70 pd70 padp padn vdd vss drv_trim
Xunit71 dp14 dn14 pu71 pd71 padp padn vdd vss drv_trim
Xunit72 dp1 dn1 pu72 pd72 padp padn vdd vss drv_trim
Xunit73 dp9 dn9 pu73 pd73 padp padn vdd vss drv_trim
Xunit74 dp5 dn5 pu74 pd74 padp padn vdd vss drv_trim
Xunit75 dp13 dn13 pu75 pd75 padp padn vdd vss drv_trim
Xunit76 dp3 dn3 pu76 pd76 padp padn vdd vss drv_trim
Xunit77 dp11 dn11 pu77 pd77 padp padn vdd vss drv_trim
Xunit78 dp7 dn7 pu78 pd78 padp padn vdd vss drv_trim
Xunit79 dp15 dn15 pu79 pd79 padp padn vdd vss drv_trim
* slot 5
Xunit80 dp0 dn0 pu80 pd80 padp padn vdd vss drv_trim
Xunit81 dp8 dn8 pu81 pd81 padp padn vdd vss drv_trim
Xunit82 dp4 dn4 pu82 pd82 padp padn vdd vss drv_trim
Xunit83 dp12 dn12 pu83 pd83 padp padn vdd vss drv_trim
Xunit84 dp2 dn2 pu84 pd84 padp padn vdd vss drv_trim
Xunit85 dp10 dn10 pu85 pd85 padp padn vdd vss drv_trim
Xunit86 dp6 dn6 pu86 pd86 padp padn vdd vss drv_trim
Xunit87 dp14 dn14 pu87 pd87 padp padn vdd vss drv_trim
Xunit88 dp1 dn1 pu88 pd88 padp padn vdd vss drv_trim
Xunit89 dp9 dn9 pu89 pd89 padp padn vdd vss drv_trim
Xunit90 dp5 dn5 pu90 pd90 padp padn vdd vss drv_trim
Xunit91 dp13 dn13 pu91 pd91 padp padn vdd vss drv_trim
Xunit92 dp3 dn3 pu92 pd92 padp padn vdd vss drv_trim
Xunit93 dp11 dn11 pu93 pd93 padp padn vdd vss drv_trim
Xunit94 dp7 dn7 pu94 pd94 padp padn vdd vss drv_trim
Xunit95 dp15 dn15 pu95 pd95 padp padn vdd vss drv_trim
* slot 6
Xunit96 dp0 dn0 pu96 pd96 padp padn vdd vss drv_trim
Xunit97 dp8 dn8 pu97 pd97 padp padn vdd vss drv_trim
Xunit98 dp4 dn4 pu98 pd98 padp padn vdd vss drv_trim
Xunit99 dp12 dn12 pu99 pd99 padp padn vdd vss drv_trim
Xunit100 dp2 dn2 pu100 pd100 padp padn vdd vss drv_trim
Xunit101 dp10 dn10 pu101 pd101 padp padn vdd vss drv_trim
Xunit102 dp6 dn6 pu102 pd102 padp padn vdd vss drv_trim
Xunit103 dp14 dn14 pu103 pd103 padp padn vdd vss drv_trim
Xunit104 dp1 dn1 pu104 pd104 padp padn vdd vss drv_trim
Xunit105 dp9 dn9 pu105 pd105 padp padn vdd vss drv_trim
Xunit106 dp5 dn5 pu106 pd106 padp padn vdd vss drv_trim
Xunit107 dp13 dn13 pu107 pd107 padp padn vdd vss drv_trim
Xunit108 dp3 dn3 pu108 pd108 padp padn vdd vss drv_trim
Xunit109 dp11 dn11 pu109 pd109 padp padn vdd vss drv_trim
Xunit110 dp7 dn7 pu110 pd110 padp padn vdd vss drv_trim
Xunit111 dp15 dn15 pu111 pd111 padp padn vdd vss drv_trim
* slot 7
Xunit112 dp0 dn0 pu112 pd112 padp padn vdd vss drv_trim
Xunit113 dp8 dn8 pu113 pd113 padp padn vdd vss drv_trim
Xunit114 dp4 dn4 pu114 pd114 padp padn vdd vss drv_trim
Xunit115 dp12 dn12 pu115 pd115 padp padn vdd vss drv_trim
Xunit116 dp2 dn2 pu116 pd116 padp padn vdd vss drv_trim
Xunit117 dp10 dn10 pu117 pd117 padp padn vdd vss drv_trim
Xunit118 dp6 dn6 pu118 pd118 padp padn vdd vss drv_trim
Xunit119 dp14 dn14 pu119 pd119 padp padn vdd vss drv_trim
Xunit120 dp1 dn1 pu120 pd120 padp padn vdd vss drv_trim
Xunit121 dp9 dn9 pu121 pd121 padp padn vdd vss drv_trim
Xunit122 dp5 dn5 pu122 pd122 padp padn vdd vss drv_trim
Xunit123 dp13 dn13 pu123 pd123 padp padn vdd vss drv_trim
Xunit124 dp3 dn3 pu124 pd124 padp padn vdd vss drv_trim
Xunit125 dp11 dn11 pu125 pd125 padp padn vdd vss drv_trim
Xunit126 dp7 dn7 pu126 pd126 padp padn vdd vss drv_trim
Xunit127 dp15 dn15 pu127 pd127 padp padn vdd vss drv_trim

* WIRES
Cw_gmain gmain vss {cwire*cfac}
Cw_gmainb gmainb vss {cwire*cfac}
Cw_gpost gpost vss {cwire*cfac}
Cw_gpostb gpostb vss {cwire*cfac}
Cw_dp0 dp0 vss {cwire*cfac}
Cw_dn0 dn0 vss {cwire*cfac}
Cw_dp1 dp1 vss {cwire*cfac}
Cw_dn1 dn1 vss {cwire*cfac}
Cw_dp2 dp2 vss {cwire*cfac}
Cw_dn2 dn2 vss {cwire*cfac}
Cw_dp3 dp3 vss {cwire*cfac}
Cw_dn3 dn3 vss {cwire*cfac}
Cw_dp4 dp4 vss {cwire*cfac}
Cw_dn4 dn4 vss {cwire*cfac}
Cw_dp5 dp5 vss {cwire*cfac}
Cw_dn5 dn5 vss {cwire*cfac}
Cw_dp6 dp6 vss {cwire*cfac}
Cw_dn6 dn6 vss {cwire*cfac}
Cw_dp7 dp7 vss {cwire*cfac}
Cw_dn7 dn7 vss {cwire*cfac}
Cw_dp8 dp8 vss {cwire*cfac}
Cw_dn8 dn8 vss {cwire*cfac}
Cw_dp9 dp9 vss {cwire*cfac}
Cw_dn9 dn9 vss {cwire*cfac}
Cw_dp10 dp10 vss {cwire*cfac}
Cw_dn10 dn10 vss {cwire*cfac}
Cw_dp11 dp11 vss {cwire*cfac}
Cw_dn11 dn11 vss {cwire*cfac}
Cw_dp12 dp12 vss {cwire*cfac}
Cw_dn12 dn12 vss {cwire*cfac}
Cw_dp13 dp13 vss {cwire*cfac}
Cw_dn13 dn13 vss {cwire*cfac}
Cw_dp14 dp14 vss {cwire*cfac}
Cw_dn14 dn14 vss {cwire*cfac}
Cw_dp15 dp15 vss {cwire*cfac}
Cw_dn15 dn15 vss {cwire*cfac}
.ends
