* cdac: SNORAD 8-bit charge-redistribution capacitor DAC with its top-plate reset
* Ports: top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 rst vssa
*   top        DAC top plate (vdac), floating after reset; 0 .. VDDA
*   bot9..bot0 bottom plates, driven vssa..vdda by dac_drv (bot<k> = 1: plate k at VDDA)
*   rst        digital, vssa..vdda; 1 in cycle 0 (every bot = 0) shorts top to vssa,
*              released at mid-cycle 0, half a cycle before the first trial
*   vssa       analog ground
*
* Weights (units of C_u): bot9 110, bot8 64, bot7 32, bot6 16, bot5 16, bot4 8, bot3 4,
*   bot2 2, bot1 2, bot0 1, plus one dummy unit to vssa: 256 units.
*   With rst = 1 and every bot = 0 the top is at vssa, so a trial of T units gives
*   vdac = T * VDDA / (256 (1 + p)), p = (all load on top) / C_tot.
* Unit: cap_cmim w = l = 4.4 um, 1.5 fF/um^2 x 19.36 um^2 + 40 aF/um x 17.6 um = 29.74 fF;
*   each unit its own instance (copies made with m= share one mismatch draw); PLUS on top,
*   the plate with less parasitic to substrate.
* Measured figures: README (block figures of the first cut), with their runs.
.subckt cdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 rst vssa
* bot9: 110 units, one instance each (separate mismatch draws)
XC9_001 top bot9 cap_cmim w=4.4u l=4.4u
XC9_002 top bot9 cap_cmim w=4.4u l=4.4u
XC9_003 top bot9 cap_cmim w=4.4u l=4.4u
XC9_004 top bot9 cap_cmim w=4.4u l=4.4u
XC9_005 top bot9 cap_cmim w=4.4u l=4.4u
XC9_006 top bot9 cap_cmim w=4.4u l=4.4u
XC9_007 top bot9 cap_cmim w=4.4u l=4.4u
XC9_008 top bot9 cap_cmim w=4.4u l=4.4u
XC9_009 top bot9 cap_cmim w=4.4u l=4.4u
XC9_010 top bot9 cap_cmim w=4.4u l=4.4u
XC9_011 top bot9 cap_cmim w=4.4u l=4.4u
XC9_012 top bot9 cap_cmim w=4.4u l=4.4u
XC9_013 top bot9 cap_cmim w=4.4u l=4.4u
XC9_014 top bot9 cap_cmim w=4.4u l=4.4u
XC9_015 top bot9 cap_cmim w=4.4u l=4.4u
XC9_016 top bot9 cap_cmim w=4.4u l=4.4u
XC9_017 top bot9 cap_cmim w=4.4u l=4.4u
XC9_018 top bot9 cap_cmim w=4.4u l=4.4u
XC9_019 top bot9 cap_cmim w=4.4u l=4.4u
XC9_020 top bot9 cap_cmim w=4.4u l=4.4u
XC9_021 top bot9 cap_cmim w=4.4u l=4.4u
XC9_022 top bot9 cap_cmim w=4.4u l=4.4u
XC9_023 top bot9 cap_cmim w=4.4u l=4.4u
XC9_024 top bot9 cap_cmim w=4.4u l=4.4u
XC9_025 top bot9 cap_cmim w=4.4u l=4.4u
XC9_026 top bot9 cap_cmim w=4.4u l=4.4u
XC9_027 top bot9 cap_cmim w=4.4u l=4.4u
XC9_028 top bot9 cap_cmim w=4.4u l=4.4u
XC9_029 top bot9 cap_cmim w=4.4u l=4.4u
XC9_030 top bot9 cap_cmim w=4.4u l=4.4u
XC9_031 top bot9 cap_cmim w=4.4u l=4.4u
XC9_032 top bot9 cap_cmim w=4.4u l=4.4u
XC9_033 top bot9 cap_cmim w=4.4u l=4.4u
XC9_034 top bot9 cap_cmim w=4.4u l=4.4u
XC9_035 top bot9 cap_cmim w=4.4u l=4.4u
XC9_036 top bot9 cap_cmim w=4.4u l=4.4u
XC9_037 top bot9 cap_cmim w=4.4u l=4.4u
XC9_038 top bot9 cap_cmim w=4.4u l=4.4u
XC9_039 top bot9 cap_cmim w=4.4u l=4.4u
XC9_040 top bot9 cap_cmim w=4.4u l=4.4u
XC9_041 top bot9 cap_cmim w=4.4u l=4.4u
XC9_042 top bot9 cap_cmim w=4.4u l=4.4u
XC9_043 top bot9 cap_cmim w=4.4u l=4.4u
XC9_044 top bot9 cap_cmim w=4.4u l=4.4u
XC9_045 top bot9 cap_cmim w=4.4u l=4.4u
XC9_046 top bot9 cap_cmim w=4.4u l=4.4u
XC9_047 top bot9 cap_cmim w=4.4u l=4.4u
XC9_048 top bot9 cap_cmim w=4.4u l=4.4u
XC9_049 top bot9 cap_cmim w=4.4u l=4.4u
XC9_050 top bot9 cap_cmim w=4.4u l=4.4u
XC9_051 top bot9 cap_cmim w=4.4u l=4.4u
XC9_052 top bot9 cap_cmim w=4.4u l=4.4u
XC9_053 top bot9 cap_cmim w=4.4u l=4.4u
XC9_054 top bot9 cap_cmim w=4.4u l=4.4u
XC9_055 top bot9 cap_cmim w=4.4u l=4.4u
XC9_056 top bot9 cap_cmim w=4.4u l=4.4u
XC9_057 top bot9 cap_cmim w=4.4u l=4.4u
XC9_058 top bot9 cap_cmim w=4.4u l=4.4u
XC9_059 top bot9 cap_cmim w=4.4u l=4.4u
XC9_060 top bot9 cap_cmim w=4.4u l=4.4u
XC9_061 top bot9 cap_cmim w=4.4u l=4.4u
XC9_062 top bot9 cap_cmim w=4.4u l=4.4u
XC9_063 top bot9 cap_cmim w=4.4u l=4.4u
XC9_064 top bot9 cap_cmim w=4.4u l=4.4u
XC9_065 top bot9 cap_cmim w=4.4u l=4.4u
XC9_066 top bot9 cap_cmim w=4.4u l=4.4u
XC9_067 top bot9 cap_cmim w=4.4u l=4.4u
XC9_068 top bot9 cap_cmim w=4.4u l=4.4u
XC9_069 top bot9 cap_cmim w=4.4u l=4.4u
XC9_070 top bot9 cap_cmim w=4.4u l=4.4u
XC9_071 top bot9 cap_cmim w=4.4u l=4.4u
XC9_072 top bot9 cap_cmim w=4.4u l=4.4u
XC9_073 top bot9 cap_cmim w=4.4u l=4.4u
XC9_074 top bot9 cap_cmim w=4.4u l=4.4u
XC9_075 top bot9 cap_cmim w=4.4u l=4.4u
XC9_076 top bot9 cap_cmim w=4.4u l=4.4u
XC9_077 top bot9 cap_cmim w=4.4u l=4.4u
XC9_078 top bot9 cap_cmim w=4.4u l=4.4u
XC9_079 top bot9 cap_cmim w=4.4u l=4.4u
XC9_080 top bot9 cap_cmim w=4.4u l=4.4u
XC9_081 top bot9 cap_cmim w=4.4u l=4.4u
XC9_082 top bot9 cap_cmim w=4.4u l=4.4u
XC9_083 top bot9 cap_cmim w=4.4u l=4.4u
XC9_084 top bot9 cap_cmim w=4.4u l=4.4u
XC9_085 top bot9 cap_cmim w=4.4u l=4.4u
XC9_086 top bot9 cap_cmim w=4.4u l=4.4u
XC9_087 top bot9 cap_cmim w=4.4u l=4.4u
XC9_088 top bot9 cap_cmim w=4.4u l=4.4u
XC9_089 top bot9 cap_cmim w=4.4u l=4.4u
XC9_090 top bot9 cap_cmim w=4.4u l=4.4u
XC9_091 top bot9 cap_cmim w=4.4u l=4.4u
XC9_092 top bot9 cap_cmim w=4.4u l=4.4u
XC9_093 top bot9 cap_cmim w=4.4u l=4.4u
XC9_094 top bot9 cap_cmim w=4.4u l=4.4u
XC9_095 top bot9 cap_cmim w=4.4u l=4.4u
XC9_096 top bot9 cap_cmim w=4.4u l=4.4u
XC9_097 top bot9 cap_cmim w=4.4u l=4.4u
XC9_098 top bot9 cap_cmim w=4.4u l=4.4u
XC9_099 top bot9 cap_cmim w=4.4u l=4.4u
XC9_100 top bot9 cap_cmim w=4.4u l=4.4u
XC9_101 top bot9 cap_cmim w=4.4u l=4.4u
XC9_102 top bot9 cap_cmim w=4.4u l=4.4u
XC9_103 top bot9 cap_cmim w=4.4u l=4.4u
XC9_104 top bot9 cap_cmim w=4.4u l=4.4u
XC9_105 top bot9 cap_cmim w=4.4u l=4.4u
XC9_106 top bot9 cap_cmim w=4.4u l=4.4u
XC9_107 top bot9 cap_cmim w=4.4u l=4.4u
XC9_108 top bot9 cap_cmim w=4.4u l=4.4u
XC9_109 top bot9 cap_cmim w=4.4u l=4.4u
XC9_110 top bot9 cap_cmim w=4.4u l=4.4u
* bot8: 64 units, one instance each (separate mismatch draws)
XC8_001 top bot8 cap_cmim w=4.4u l=4.4u
XC8_002 top bot8 cap_cmim w=4.4u l=4.4u
XC8_003 top bot8 cap_cmim w=4.4u l=4.4u
XC8_004 top bot8 cap_cmim w=4.4u l=4.4u
XC8_005 top bot8 cap_cmim w=4.4u l=4.4u
XC8_006 top bot8 cap_cmim w=4.4u l=4.4u
XC8_007 top bot8 cap_cmim w=4.4u l=4.4u
XC8_008 top bot8 cap_cmim w=4.4u l=4.4u
XC8_009 top bot8 cap_cmim w=4.4u l=4.4u
XC8_010 top bot8 cap_cmim w=4.4u l=4.4u
XC8_011 top bot8 cap_cmim w=4.4u l=4.4u
XC8_012 top bot8 cap_cmim w=4.4u l=4.4u
XC8_013 top bot8 cap_cmim w=4.4u l=4.4u
XC8_014 top bot8 cap_cmim w=4.4u l=4.4u
XC8_015 top bot8 cap_cmim w=4.4u l=4.4u
XC8_016 top bot8 cap_cmim w=4.4u l=4.4u
XC8_017 top bot8 cap_cmim w=4.4u l=4.4u
XC8_018 top bot8 cap_cmim w=4.4u l=4.4u
XC8_019 top bot8 cap_cmim w=4.4u l=4.4u
XC8_020 top bot8 cap_cmim w=4.4u l=4.4u
XC8_021 top bot8 cap_cmim w=4.4u l=4.4u
XC8_022 top bot8 cap_cmim w=4.4u l=4.4u
XC8_023 top bot8 cap_cmim w=4.4u l=4.4u
XC8_024 top bot8 cap_cmim w=4.4u l=4.4u
XC8_025 top bot8 cap_cmim w=4.4u l=4.4u
XC8_026 top bot8 cap_cmim w=4.4u l=4.4u
XC8_027 top bot8 cap_cmim w=4.4u l=4.4u
XC8_028 top bot8 cap_cmim w=4.4u l=4.4u
XC8_029 top bot8 cap_cmim w=4.4u l=4.4u
XC8_030 top bot8 cap_cmim w=4.4u l=4.4u
XC8_031 top bot8 cap_cmim w=4.4u l=4.4u
XC8_032 top bot8 cap_cmim w=4.4u l=4.4u
XC8_033 top bot8 cap_cmim w=4.4u l=4.4u
XC8_034 top bot8 cap_cmim w=4.4u l=4.4u
XC8_035 top bot8 cap_cmim w=4.4u l=4.4u
XC8_036 top bot8 cap_cmim w=4.4u l=4.4u
XC8_037 top bot8 cap_cmim w=4.4u l=4.4u
XC8_038 top bot8 cap_cmim w=4.4u l=4.4u
XC8_039 top bot8 cap_cmim w=4.4u l=4.4u
XC8_040 top bot8 cap_cmim w=4.4u l=4.4u
XC8_041 top bot8 cap_cmim w=4.4u l=4.4u
XC8_042 top bot8 cap_cmim w=4.4u l=4.4u
XC8_043 top bot8 cap_cmim w=4.4u l=4.4u
XC8_044 top bot8 cap_cmim w=4.4u l=4.4u
XC8_045 top bot8 cap_cmim w=4.4u l=4.4u
XC8_046 top bot8 cap_cmim w=4.4u l=4.4u
XC8_047 top bot8 cap_cmim w=4.4u l=4.4u
XC8_048 top bot8 cap_cmim w=4.4u l=4.4u
XC8_049 top bot8 cap_cmim w=4.4u l=4.4u
XC8_050 top bot8 cap_cmim w=4.4u l=4.4u
XC8_051 top bot8 cap_cmim w=4.4u l=4.4u
XC8_052 top bot8 cap_cmim w=4.4u l=4.4u
XC8_053 top bot8 cap_cmim w=4.4u l=4.4u
XC8_054 top bot8 cap_cmim w=4.4u l=4.4u
XC8_055 top bot8 cap_cmim w=4.4u l=4.4u
XC8_056 top bot8 cap_cmim w=4.4u l=4.4u
XC8_057 top bot8 cap_cmim w=4.4u l=4.4u
XC8_058 top bot8 cap_cmim w=4.4u l=4.4u
XC8_059 top bot8 cap_cmim w=4.4u l=4.4u
XC8_060 top bot8 cap_cmim w=4.4u l=4.4u
XC8_061 top bot8 cap_cmim w=4.4u l=4.4u
XC8_062 top bot8 cap_cmim w=4.4u l=4.4u
XC8_063 top bot8 cap_cmim w=4.4u l=4.4u
XC8_064 top bot8 cap_cmim w=4.4u l=4.4u
* bot7: 32 units, one instance each (separate mismatch draws)
XC7_001 top bot7 cap_cmim w=4.4u l=4.4u
XC7_002 top bot7 cap_cmim w=4.4u l=4.4u
XC7_003 top bot7 cap_cmim w=4.4u l=4.4u
XC7_004 top bot7 cap_cmim w=4.4u l=4.4u
XC7_005 top bot7 cap_cmim w=4.4u l=4.4u
XC7_006 top bot7 cap_cmim w=4.4u l=4.4u
XC7_007 top bot7 cap_cmim w=4.4u l=4.4u
XC7_008 top bot7 cap_cmim w=4.4u l=4.4u
XC7_009 top bot7 cap_cmim w=4.4u l=4.4u
XC7_010 top bot7 cap_cmim w=4.4u l=4.4u
XC7_011 top bot7 cap_cmim w=4.4u l=4.4u
XC7_012 top bot7 cap_cmim w=4.4u l=4.4u
XC7_013 top bot7 cap_cmim w=4.4u l=4.4u
XC7_014 top bot7 cap_cmim w=4.4u l=4.4u
XC7_015 top bot7 cap_cmim w=4.4u l=4.4u
XC7_016 top bot7 cap_cmim w=4.4u l=4.4u
XC7_017 top bot7 cap_cmim w=4.4u l=4.4u
XC7_018 top bot7 cap_cmim w=4.4u l=4.4u
XC7_019 top bot7 cap_cmim w=4.4u l=4.4u
XC7_020 top bot7 cap_cmim w=4.4u l=4.4u
XC7_021 top bot7 cap_cmim w=4.4u l=4.4u
XC7_022 top bot7 cap_cmim w=4.4u l=4.4u
XC7_023 top bot7 cap_cmim w=4.4u l=4.4u
XC7_024 top bot7 cap_cmim w=4.4u l=4.4u
XC7_025 top bot7 cap_cmim w=4.4u l=4.4u
XC7_026 top bot7 cap_cmim w=4.4u l=4.4u
XC7_027 top bot7 cap_cmim w=4.4u l=4.4u
XC7_028 top bot7 cap_cmim w=4.4u l=4.4u
XC7_029 top bot7 cap_cmim w=4.4u l=4.4u
XC7_030 top bot7 cap_cmim w=4.4u l=4.4u
XC7_031 top bot7 cap_cmim w=4.4u l=4.4u
XC7_032 top bot7 cap_cmim w=4.4u l=4.4u
* bot6: 16 units, one instance each (separate mismatch draws)
XC6_001 top bot6 cap_cmim w=4.4u l=4.4u
XC6_002 top bot6 cap_cmim w=4.4u l=4.4u
XC6_003 top bot6 cap_cmim w=4.4u l=4.4u
XC6_004 top bot6 cap_cmim w=4.4u l=4.4u
XC6_005 top bot6 cap_cmim w=4.4u l=4.4u
XC6_006 top bot6 cap_cmim w=4.4u l=4.4u
XC6_007 top bot6 cap_cmim w=4.4u l=4.4u
XC6_008 top bot6 cap_cmim w=4.4u l=4.4u
XC6_009 top bot6 cap_cmim w=4.4u l=4.4u
XC6_010 top bot6 cap_cmim w=4.4u l=4.4u
XC6_011 top bot6 cap_cmim w=4.4u l=4.4u
XC6_012 top bot6 cap_cmim w=4.4u l=4.4u
XC6_013 top bot6 cap_cmim w=4.4u l=4.4u
XC6_014 top bot6 cap_cmim w=4.4u l=4.4u
XC6_015 top bot6 cap_cmim w=4.4u l=4.4u
XC6_016 top bot6 cap_cmim w=4.4u l=4.4u
* bot5: 16 units, one instance each (separate mismatch draws)
XC5_001 top bot5 cap_cmim w=4.4u l=4.4u
XC5_002 top bot5 cap_cmim w=4.4u l=4.4u
XC5_003 top bot5 cap_cmim w=4.4u l=4.4u
XC5_004 top bot5 cap_cmim w=4.4u l=4.4u
XC5_005 top bot5 cap_cmim w=4.4u l=4.4u
XC5_006 top bot5 cap_cmim w=4.4u l=4.4u
XC5_007 top bot5 cap_cmim w=4.4u l=4.4u
XC5_008 top bot5 cap_cmim w=4.4u l=4.4u
XC5_009 top bot5 cap_cmim w=4.4u l=4.4u
XC5_010 top bot5 cap_cmim w=4.4u l=4.4u
XC5_011 top bot5 cap_cmim w=4.4u l=4.4u
XC5_012 top bot5 cap_cmim w=4.4u l=4.4u
XC5_013 top bot5 cap_cmim w=4.4u l=4.4u
XC5_014 top bot5 cap_cmim w=4.4u l=4.4u
XC5_015 top bot5 cap_cmim w=4.4u l=4.4u
XC5_016 top bot5 cap_cmim w=4.4u l=4.4u
* bot4: 8 units, one instance each (separate mismatch draws)
XC4_001 top bot4 cap_cmim w=4.4u l=4.4u
XC4_002 top bot4 cap_cmim w=4.4u l=4.4u
XC4_003 top bot4 cap_cmim w=4.4u l=4.4u
XC4_004 top bot4 cap_cmim w=4.4u l=4.4u
XC4_005 top bot4 cap_cmim w=4.4u l=4.4u
XC4_006 top bot4 cap_cmim w=4.4u l=4.4u
XC4_007 top bot4 cap_cmim w=4.4u l=4.4u
XC4_008 top bot4 cap_cmim w=4.4u l=4.4u
* bot3: 4 units, one instance each (separate mismatch draws)
XC3_001 top bot3 cap_cmim w=4.4u l=4.4u
XC3_002 top bot3 cap_cmim w=4.4u l=4.4u
XC3_003 top bot3 cap_cmim w=4.4u l=4.4u
XC3_004 top bot3 cap_cmim w=4.4u l=4.4u
* bot2: 2 units, one instance each (separate mismatch draws)
XC2_001 top bot2 cap_cmim w=4.4u l=4.4u
XC2_002 top bot2 cap_cmim w=4.4u l=4.4u
* bot1: 2 units, one instance each (separate mismatch draws)
XC1_001 top bot1 cap_cmim w=4.4u l=4.4u
XC1_002 top bot1 cap_cmim w=4.4u l=4.4u
* bot0: 1 unit, one instance each (separate mismatch draws)
XC0_001 top bot0 cap_cmim w=4.4u l=4.4u
* dummy unit: bottom on vssa, completes 256 units (C_tot = 256 C_u)
XCD top vssa cap_cmim w=4.4u l=4.4u
* top-plate reset. L = 0.13 um, not a long L: the kit's lv NMOS has a reverse short-channel
* effect (ff 85 C: Vt 0.37 V at L = 0.13 um, 0.21 V at L = 0.4 um), so its off current per
* um of W is lowest at the minimum L (1.9 nA/um at Vds 1.32 V, ff 85 C, against 12 nA/um at
* L = 0.4 um), and the minimum L also gives the least channel charge per on-conductance.
* W = 3 um, the balance of three limits that all scale with W: small-signal Ron 0.29 kOhm at
* slow (863 Ohm um), tau 2.3 ns on 7.9 pF (about 3 ns measured with the gate ramp); off
* leakage 5.6 nA at ff 85 C (droop budget 0.1 LSB over ten cycles is 8.4 nA); channel
* charge about 4 fC, about 0.3 mV injected at release.
* rst reaches the gate through an RC of about 1.1 ns (rppd 10.3 kOhm, cap_cmim 98 fF): the
* switch turns on after the bottoms have fallen in cycle 0 (no undershoot of the top from
* discharging it while they fall) and turns off on a slow ramp (less charge injected)
XRG rst rstg vssa rppd w=0.5u l=20u
XCG rstg vssa cap_cmim w=8.1u l=8.1u
XMR top rstg vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* estimated top-plate wiring (until extraction): 16 x 16 units at about 6 um pitch, top
* plates strapped by 16 rows of 96 um plus a 96 um spine (about 1.7 mm at 0.05 fF/um to
* substrate and neighbours, 85 fF) and a 100 um trunk to the comparators (15 fF)
XCwt top vssa cparasitic c=100f
* estimated bottom-plate loads: MIM bottom plate to substrate and its routing,
* 0.5 fF a unit plus 2 fF a net for the trunk to its driver
XCw9 bot9 vssa cparasitic c=57f
XCw8 bot8 vssa cparasitic c=34f
XCw7 bot7 vssa cparasitic c=18f
XCw6 bot6 vssa cparasitic c=10f
XCw5 bot5 vssa cparasitic c=10f
XCw4 bot4 vssa cparasitic c=6f
XCw3 bot3 vssa cparasitic c=4f
XCw2 bot2 vssa cparasitic c=3f
XCw1 bot1 vssa cparasitic c=3f
XCw0 bot0 vssa cparasitic c=2.5f
.ends cdac
