v {xschem version=3.4.5 file_version=1.2 generator=blocks/th/schematic.tcl}
G {}
K {}
V {}
S {}
E {}
T {side p} -100 -120 0 0 0.6 0.6 {}
T {sampling array and M11} 600 -120 0 0 0.6 0.6 {}
T {side n} 1300 -120 0 0 0.6 0.6 {}
T {clock generator} 2200 -120 0 0 0.6 0.6 {}
C {ipin.sym} -700 0 0 0 {name=p_vinp lab=vinp}
C {ipin.sym} -700 40 0 0 {name=p_vinn lab=vinn}
C {opin.sym} -700 80 0 0 {name=p_voutp lab=voutp}
C {opin.sym} -700 120 0 0 {name=p_voutn lab=voutn}
C {ipin.sym} -700 160 0 0 {name=p_clk lab=clk}
C {iopin.sym} -700 200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -700 240 0 0 {name=p_vss lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 0 100 0 0 {name=xm1_p}
C {lab_pin.sym} 100 80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 80 0 0 {name=l2 sig_type=std_logic lab=pump_b_p}
C {lab_pin.sym} 100 100 0 1 {name=l3 sig_type=std_logic lab=pump_a_p}
C {lab_pin.sym} 100 120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 0 280 0 0 {name=xm2_p}
C {lab_pin.sym} 100 260 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 260 0 0 {name=l6 sig_type=std_logic lab=pump_a_p}
C {lab_pin.sym} 100 280 0 1 {name=l7 sig_type=std_logic lab=pump_b_p}
C {lab_pin.sym} 100 300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {plecta_mim_cc_1x1_u0p25_r0.sym} 0 460 0 0 {name=xc1_p}
C {lab_pin.sym} 100 450 0 1 {name=l9 sig_type=std_logic lab=pump_a_p}
C {lab_pin.sym} 100 470 0 1 {name=l10 sig_type=std_logic lab=pump_clk}
C {plecta_mim_cc_1x1_u0p25_r0.sym} 0 620 0 0 {name=xc2_p}
C {lab_pin.sym} 100 610 0 1 {name=l11 sig_type=std_logic lab=pump_b_p}
C {lab_pin.sym} 100 630 0 1 {name=l12 sig_type=std_logic lab=clkb}
C {plecta_mim_cc_1x1_u0p09_r0.sym} 0 780 0 0 {name=xc5_p}
C {lab_pin.sym} 100 770 0 1 {name=l13 sig_type=std_logic lab=pump_a_p}
C {lab_pin.sym} 100 790 0 1 {name=l14 sig_type=std_logic lab=vss}
C {plecta_mim_cc_1x1_u0p09_r0.sym} 0 940 0 0 {name=xc6_p}
C {lab_pin.sym} 100 930 0 1 {name=l15 sig_type=std_logic lab=pump_b_p}
C {lab_pin.sym} 100 950 0 1 {name=l16 sig_type=std_logic lab=vss}
C {plecta_nsw_w4_l0p15_f1_d1_none.sym} 0 1120 0 0 {name=xm3_p}
C {lab_pin.sym} 100 1100 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1100 0 0 {name=l18 sig_type=std_logic lab=pump_b_p}
C {lab_pin.sym} 100 1120 0 1 {name=l19 sig_type=std_logic lab=boot_top_p}
C {lab_pin.sym} 100 1140 0 1 {name=l20 sig_type=std_logic lab=vss}
C {plecta_nsw_w0p5_l0p15_f1_d1_none.sym} 0 1300 0 0 {name=xm14_p}
C {lab_pin.sym} 100 1280 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1280 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1300 0 1 {name=l23 sig_type=std_logic lab=boot_top_p}
C {lab_pin.sym} 100 1320 0 1 {name=l24 sig_type=std_logic lab=vss}
C {plecta_mim_cc_1x1_u0p5_r0.sym} 0 1480 0 0 {name=xc3_p}
C {lab_pin.sym} 100 1470 0 1 {name=l25 sig_type=std_logic lab=boot_top_p}
C {lab_pin.sym} 100 1490 0 1 {name=l26 sig_type=std_logic lab=boot_bot_p}
C {plecta_mim_cc_1x1_u0p15_r0.sym} 0 1640 0 0 {name=xc4_p}
C {lab_pin.sym} 100 1630 0 1 {name=l27 sig_type=std_logic lab=boot_bot_p}
C {lab_pin.sym} 100 1650 0 1 {name=l28 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 0 1820 0 0 {name=xm4_p}
C {lab_pin.sym} 100 1800 0 1 {name=l29 sig_type=std_logic lab=boot_bot_p}
C {lab_pin.sym} -100 1800 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 100 1820 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1840 0 1 {name=l32 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 0 2000 0 0 {name=xm9_p}
C {lab_pin.sym} 100 1980 0 1 {name=l33 sig_type=std_logic lab=boot_bot_p}
C {lab_pin.sym} -100 1980 0 0 {name=l34 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 100 2000 0 1 {name=l35 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 100 2020 0 1 {name=l36 sig_type=std_logic lab=vss}
C {plecta_psw_w0p42_l0p15_f1_d1_none.sym} 0 2180 0 0 {name=xm5_p}
C {lab_pin.sym} 100 2160 0 1 {name=l37 sig_type=std_logic lab=m8_gate_p}
C {lab_pin.sym} -100 2160 0 0 {name=l38 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 100 2180 0 1 {name=l39 sig_type=std_logic lab=boot_top_p}
C {lab_pin.sym} 100 2200 0 1 {name=l40 sig_type=std_logic lab=boot_top_p}
C {plecta_nsw_w1_l0p15_f1_d1_none.sym} 0 2360 0 0 {name=xm7_p}
C {lab_pin.sym} 100 2340 0 1 {name=l41 sig_type=std_logic lab=m8_gate_p}
C {lab_pin.sym} -100 2340 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2360 0 1 {name=l43 sig_type=std_logic lab=m8_pull_p}
C {lab_pin.sym} 100 2380 0 1 {name=l44 sig_type=std_logic lab=vss}
C {plecta_nsw_w1_l0p15_f1_d1_none.sym} 0 2540 0 0 {name=xm6_p}
C {lab_pin.sym} 100 2520 0 1 {name=l45 sig_type=std_logic lab=m8_pull_p}
C {lab_pin.sym} -100 2520 0 0 {name=l46 sig_type=std_logic lab=pump_clk}
C {lab_pin.sym} 100 2540 0 1 {name=l47 sig_type=std_logic lab=boot_bot_p}
C {lab_pin.sym} 100 2560 0 1 {name=l48 sig_type=std_logic lab=vss}
C {plecta_nsw_w1_l0p15_f1_d1_none.sym} 0 2720 0 0 {name=xm10_p}
C {lab_pin.sym} 100 2700 0 1 {name=l49 sig_type=std_logic lab=m8_gate_p}
C {lab_pin.sym} -100 2700 0 0 {name=l50 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 100 2720 0 1 {name=l51 sig_type=std_logic lab=boot_bot_p}
C {lab_pin.sym} 100 2740 0 1 {name=l52 sig_type=std_logic lab=vss}
C {plecta_psw_w2_l0p15_f1_d1_none.sym} 0 2900 0 0 {name=xm8_p}
C {lab_pin.sym} 100 2880 0 1 {name=l53 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -100 2880 0 0 {name=l54 sig_type=std_logic lab=m8_gate_p}
C {lab_pin.sym} 100 2900 0 1 {name=l55 sig_type=std_logic lab=boot_top_p}
C {lab_pin.sym} 100 2920 0 1 {name=l56 sig_type=std_logic lab=boot_top_p}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 0 3080 0 0 {name=xm25_p}
C {lab_pin.sym} 100 3060 0 1 {name=l57 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -100 3060 0 0 {name=l58 sig_type=std_logic lab=boot_top_p}
C {lab_pin.sym} 100 3080 0 1 {name=l59 sig_type=std_logic lab=discharge_upper_p}
C {lab_pin.sym} 100 3100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 0 3260 0 0 {name=xm13_p}
C {lab_pin.sym} 100 3240 0 1 {name=l61 sig_type=std_logic lab=discharge_upper_p}
C {lab_pin.sym} -100 3240 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 3260 0 1 {name=l63 sig_type=std_logic lab=discharge_lower_p}
C {lab_pin.sym} 100 3280 0 1 {name=l64 sig_type=std_logic lab=vss}
C {plecta_nsw_w4_l0p15_f1_d1_none.sym} 0 3440 0 0 {name=xm12_p}
C {lab_pin.sym} 100 3420 0 1 {name=l65 sig_type=std_logic lab=discharge_lower_p}
C {lab_pin.sym} -100 3420 0 0 {name=l66 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 100 3440 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 3460 0 1 {name=l68 sig_type=std_logic lab=vss}
C {plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none.sym} 700 140 0 0 {name=xm11_p}
C {lab_pin.sym} 800 90 0 1 {name=l69 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 600 90 0 0 {name=l70 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 800 110 0 1 {name=l71 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 800 130 0 1 {name=l72 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 600 110 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 150 0 1 {name=l74 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 800 170 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 190 0 1 {name=l76 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 1400 100 0 0 {name=xm1_n}
C {lab_pin.sym} 1500 80 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 80 0 0 {name=l78 sig_type=std_logic lab=pump_b_n}
C {lab_pin.sym} 1500 100 0 1 {name=l79 sig_type=std_logic lab=pump_a_n}
C {lab_pin.sym} 1500 120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 1400 280 0 0 {name=xm2_n}
C {lab_pin.sym} 1500 260 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l82 sig_type=std_logic lab=pump_a_n}
C {lab_pin.sym} 1500 280 0 1 {name=l83 sig_type=std_logic lab=pump_b_n}
C {lab_pin.sym} 1500 300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {plecta_mim_cc_1x1_u0p25_r0.sym} 1400 460 0 0 {name=xc1_n}
C {lab_pin.sym} 1500 450 0 1 {name=l85 sig_type=std_logic lab=pump_a_n}
C {lab_pin.sym} 1500 470 0 1 {name=l86 sig_type=std_logic lab=pump_clk}
C {plecta_mim_cc_1x1_u0p25_r0.sym} 1400 620 0 0 {name=xc2_n}
C {lab_pin.sym} 1500 610 0 1 {name=l87 sig_type=std_logic lab=pump_b_n}
C {lab_pin.sym} 1500 630 0 1 {name=l88 sig_type=std_logic lab=clkb}
C {plecta_mim_cc_1x1_u0p09_r0.sym} 1400 780 0 0 {name=xc5_n}
C {lab_pin.sym} 1500 770 0 1 {name=l89 sig_type=std_logic lab=pump_a_n}
C {lab_pin.sym} 1500 790 0 1 {name=l90 sig_type=std_logic lab=vss}
C {plecta_mim_cc_1x1_u0p09_r0.sym} 1400 940 0 0 {name=xc6_n}
C {lab_pin.sym} 1500 930 0 1 {name=l91 sig_type=std_logic lab=pump_b_n}
C {lab_pin.sym} 1500 950 0 1 {name=l92 sig_type=std_logic lab=vss}
C {plecta_nsw_w4_l0p15_f1_d1_none.sym} 1400 1120 0 0 {name=xm3_n}
C {lab_pin.sym} 1500 1100 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1100 0 0 {name=l94 sig_type=std_logic lab=pump_b_n}
C {lab_pin.sym} 1500 1120 0 1 {name=l95 sig_type=std_logic lab=boot_top_n}
C {lab_pin.sym} 1500 1140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {plecta_nsw_w0p5_l0p15_f1_d1_none.sym} 1400 1300 0 0 {name=xm14_n}
C {lab_pin.sym} 1500 1280 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1280 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 1300 0 1 {name=l99 sig_type=std_logic lab=boot_top_n}
C {lab_pin.sym} 1500 1320 0 1 {name=l100 sig_type=std_logic lab=vss}
C {plecta_mim_cc_1x1_u0p5_r0.sym} 1400 1480 0 0 {name=xc3_n}
C {lab_pin.sym} 1500 1470 0 1 {name=l101 sig_type=std_logic lab=boot_top_n}
C {lab_pin.sym} 1500 1490 0 1 {name=l102 sig_type=std_logic lab=boot_bot_n}
C {plecta_mim_cc_1x1_u0p15_r0.sym} 1400 1640 0 0 {name=xc4_n}
C {lab_pin.sym} 1500 1630 0 1 {name=l103 sig_type=std_logic lab=boot_bot_n}
C {lab_pin.sym} 1500 1650 0 1 {name=l104 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 1400 1820 0 0 {name=xm4_n}
C {lab_pin.sym} 1500 1800 0 1 {name=l105 sig_type=std_logic lab=boot_bot_n}
C {lab_pin.sym} 1300 1800 0 0 {name=l106 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1500 1820 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1840 0 1 {name=l108 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 1400 2000 0 0 {name=xm9_n}
C {lab_pin.sym} 1500 1980 0 1 {name=l109 sig_type=std_logic lab=boot_bot_n}
C {lab_pin.sym} 1300 1980 0 0 {name=l110 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1500 2000 0 1 {name=l111 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1500 2020 0 1 {name=l112 sig_type=std_logic lab=vss}
C {plecta_psw_w0p42_l0p15_f1_d1_none.sym} 1400 2180 0 0 {name=xm5_n}
C {lab_pin.sym} 1500 2160 0 1 {name=l113 sig_type=std_logic lab=m8_gate_n}
C {lab_pin.sym} 1300 2160 0 0 {name=l114 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1500 2180 0 1 {name=l115 sig_type=std_logic lab=boot_top_n}
C {lab_pin.sym} 1500 2200 0 1 {name=l116 sig_type=std_logic lab=boot_top_n}
C {plecta_nsw_w1_l0p15_f1_d1_none.sym} 1400 2360 0 0 {name=xm7_n}
C {lab_pin.sym} 1500 2340 0 1 {name=l117 sig_type=std_logic lab=m8_gate_n}
C {lab_pin.sym} 1300 2340 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 2360 0 1 {name=l119 sig_type=std_logic lab=m8_pull_n}
C {lab_pin.sym} 1500 2380 0 1 {name=l120 sig_type=std_logic lab=vss}
C {plecta_nsw_w1_l0p15_f1_d1_none.sym} 1400 2540 0 0 {name=xm6_n}
C {lab_pin.sym} 1500 2520 0 1 {name=l121 sig_type=std_logic lab=m8_pull_n}
C {lab_pin.sym} 1300 2520 0 0 {name=l122 sig_type=std_logic lab=pump_clk}
C {lab_pin.sym} 1500 2540 0 1 {name=l123 sig_type=std_logic lab=boot_bot_n}
C {lab_pin.sym} 1500 2560 0 1 {name=l124 sig_type=std_logic lab=vss}
C {plecta_nsw_w1_l0p15_f1_d1_none.sym} 1400 2720 0 0 {name=xm10_n}
C {lab_pin.sym} 1500 2700 0 1 {name=l125 sig_type=std_logic lab=m8_gate_n}
C {lab_pin.sym} 1300 2700 0 0 {name=l126 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1500 2720 0 1 {name=l127 sig_type=std_logic lab=boot_bot_n}
C {lab_pin.sym} 1500 2740 0 1 {name=l128 sig_type=std_logic lab=vss}
C {plecta_psw_w2_l0p15_f1_d1_none.sym} 1400 2900 0 0 {name=xm8_n}
C {lab_pin.sym} 1500 2880 0 1 {name=l129 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1300 2880 0 0 {name=l130 sig_type=std_logic lab=m8_gate_n}
C {lab_pin.sym} 1500 2900 0 1 {name=l131 sig_type=std_logic lab=boot_top_n}
C {lab_pin.sym} 1500 2920 0 1 {name=l132 sig_type=std_logic lab=boot_top_n}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 1400 3080 0 0 {name=xm25_n}
C {lab_pin.sym} 1500 3060 0 1 {name=l133 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 1300 3060 0 0 {name=l134 sig_type=std_logic lab=boot_top_n}
C {lab_pin.sym} 1500 3080 0 1 {name=l135 sig_type=std_logic lab=discharge_upper_n}
C {lab_pin.sym} 1500 3100 0 1 {name=l136 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 1400 3260 0 0 {name=xm13_n}
C {lab_pin.sym} 1500 3240 0 1 {name=l137 sig_type=std_logic lab=discharge_upper_n}
C {lab_pin.sym} 1300 3240 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 3260 0 1 {name=l139 sig_type=std_logic lab=discharge_lower_n}
C {lab_pin.sym} 1500 3280 0 1 {name=l140 sig_type=std_logic lab=vss}
C {plecta_nsw_w4_l0p15_f1_d1_none.sym} 1400 3440 0 0 {name=xm12_n}
C {lab_pin.sym} 1500 3420 0 1 {name=l141 sig_type=std_logic lab=discharge_lower_n}
C {lab_pin.sym} 1300 3420 0 0 {name=l142 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1500 3440 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 3460 0 1 {name=l144 sig_type=std_logic lab=vss}
C {plecta_dnw_ring_r0p41_nsw_w15_l0p15_f4_d2_none.sym} 700 380 0 0 {name=xm11_n}
C {lab_pin.sym} 800 330 0 1 {name=l145 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 600 330 0 0 {name=l146 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 800 350 0 1 {name=l147 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 800 370 0 1 {name=l148 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 600 350 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 390 0 1 {name=l150 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 800 410 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 430 0 1 {name=l152 sig_type=std_logic lab=vss}
C {plecta_mim_cc_2x2_u1p0_r1.sym} 700 600 0 0 {name=xcs}
C {lab_pin.sym} 800 580 0 1 {name=l153 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 800 600 0 1 {name=l154 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 800 620 0 1 {name=l155 sig_type=std_logic lab=vss}
C {plecta_nsw_w7_l0p15_f2_d1_none.sym} 2300 100 0 0 {name=xm15}
C {lab_pin.sym} 2400 80 0 1 {name=l156 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2200 80 0 0 {name=l157 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 100 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 120 0 1 {name=l159 sig_type=std_logic lab=vss}
C {plecta_psw_w14_l0p15_f4_d1_none.sym} 2300 280 0 0 {name=xm16}
C {lab_pin.sym} 2400 260 0 1 {name=l160 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2200 260 0 0 {name=l161 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 280 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 300 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 2300 460 0 0 {name=xm17}
C {lab_pin.sym} 2400 440 0 1 {name=l164 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 2200 440 0 0 {name=l165 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2400 460 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 480 0 1 {name=l167 sig_type=std_logic lab=vss}
C {plecta_psw_w4_l0p15_f1_d1_none.sym} 2300 640 0 0 {name=xm18}
C {lab_pin.sym} 2400 620 0 1 {name=l168 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 2200 620 0 0 {name=l169 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2400 640 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 660 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 2300 820 0 0 {name=xm19}
C {lab_pin.sym} 2400 800 0 1 {name=l172 sig_type=std_logic lab=pump_clk_b}
C {lab_pin.sym} 2200 800 0 0 {name=l173 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 2400 820 0 1 {name=l174 sig_type=std_logic lab=pump_clk_mid}
C {lab_pin.sym} 2400 840 0 1 {name=l175 sig_type=std_logic lab=vss}
C {plecta_nsw_w2_l0p15_f1_d1_none.sym} 2300 1000 0 0 {name=xm20}
C {lab_pin.sym} 2400 980 0 1 {name=l176 sig_type=std_logic lab=pump_clk_mid}
C {lab_pin.sym} 2200 980 0 0 {name=l177 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 1000 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1020 0 1 {name=l179 sig_type=std_logic lab=vss}
C {plecta_psw_w2_l0p15_f1_d1_none.sym} 2300 1180 0 0 {name=xm21}
C {lab_pin.sym} 2400 1160 0 1 {name=l180 sig_type=std_logic lab=pump_clk_b}
C {lab_pin.sym} 2200 1160 0 0 {name=l181 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 1180 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 1200 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {plecta_psw_w2_l0p15_f1_d1_none.sym} 2300 1360 0 0 {name=xm22}
C {lab_pin.sym} 2400 1340 0 1 {name=l184 sig_type=std_logic lab=pump_clk_b}
C {lab_pin.sym} 2200 1340 0 0 {name=l185 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 2400 1360 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 1380 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {plecta_nsw_w6p5_l0p15_f2_d1_none.sym} 2300 1540 0 0 {name=xm23}
C {lab_pin.sym} 2400 1520 0 1 {name=l188 sig_type=std_logic lab=pump_clk}
C {lab_pin.sym} 2200 1520 0 0 {name=l189 sig_type=std_logic lab=pump_clk_b}
C {lab_pin.sym} 2400 1540 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1560 0 1 {name=l191 sig_type=std_logic lab=vss}
C {plecta_psw_w13_l0p15_f4_d1_none.sym} 2300 1720 0 0 {name=xm24}
C {lab_pin.sym} 2400 1700 0 1 {name=l192 sig_type=std_logic lab=pump_clk}
C {lab_pin.sym} 2200 1700 0 0 {name=l193 sig_type=std_logic lab=pump_clk_b}
C {lab_pin.sym} 2400 1720 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 1740 0 1 {name=l195 sig_type=std_logic lab=vdd}
