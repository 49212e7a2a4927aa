v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 2 -110 -110 2620 1880 {fill=false}
T {CD} 80 326 0 0 0.2 0.2 {}
T {10u x 10u MIM} 80 338 0 0 0.2 0.2 {}
T {soaks up the cascode} 80 350 0 0 0.18 0.18 {}
T {kick from A and B} 80 362 0 0 0.18 0.18 {}
T {MD} 308 326 0 0 0.2 0.2 {}
T {2u/4u} 308 338 0 0 0.2 0.2 {}
T {MC} 448 326 0 0 0.2 0.2 {}
T {1u/4u} 448 338 0 0 0.2 0.2 {}
T {half of ILIM} 448 350 0 0 0.18 0.18 {}
T {MPD} 448 46 0 0 0.2 0.2 {}
T {1u/4u} 448 58 0 0 0.2 0.2 {}
T {limit bias} 0 -60 0 0 0.3 0.3 {}
T {MTA} 910 46 0 1 0.2 0.2 {}
T {1u/4u} 910 58 0 1 0.2 0.2 {}
T {two halves of ILIM, one} 910 70 0 1 0.18 0.18 {}
T {on each side of the layout} 910 82 0 1 0.18 0.18 {}
T {MTB} 1210 46 0 0 0.2 0.2 {}
T {1u/4u} 1210 58 0 0 0.2 0.2 {}
T {MPA} 910 172 0 1 0.2 0.2 {}
T {2u/0.45u} 910 184 0 1 0.2 0.2 {}
T {compares two ring nodes, so} 910 218 0 1 0.18 0.18 {}
T {both CLK edges come from} 910 230 0 1 0.18 0.18 {}
T {one crossing} 910 242 0 1 0.18 0.18 {}
T {MPB} 1210 172 0 0 0.2 0.2 {}
T {2u/0.45u} 1210 184 0 0 0.2 0.2 {}
T {MDA} 910 466 0 1 0.2 0.2 {}
T {0.3u/1u} 910 478 0 1 0.2 0.2 {}
T {MDB} 1210 466 0 0 0.2 0.2 {}
T {0.3u/1u} 1210 478 0 0 0.2 0.2 {}
T {MKA} 752 326 0 1 0.2 0.2 {}
T {0.3u/4u} 752 338 0 1 0.2 0.2 {}
T {sinks 0.15 ILIM, so the} 752 350 0 1 0.18 0.18 {}
T {losing side's diode is} 752 362 0 1 0.18 0.18 {}
T {pulled off, not left to} 752 374 0 1 0.18 0.18 {}
T {leak down} 752 386 0 1 0.18 0.18 {}
T {MKB} 1368 326 0 0 0.2 0.2 {}
T {0.3u/4u} 1368 338 0 0 0.2 0.2 {}
T {input pair} 700 -60 0 0 0.3 0.3 {}
T {MLA} 1672 46 0 1 0.2 0.2 {}
T {1u/4u} 1672 58 0 1 0.2 0.2 {}
T {half of ILIM, so the weak tap} 1672 70 0 1 0.18 0.18 {}
T {drive at 85 C and 3.6 V still} 1672 82 0 1 0.18 0.18 {}
T {pulls A and B down} 1672 94 0 1 0.18 0.18 {}
T {MLB} 1888 46 0 0 0.2 0.2 {}
T {1u/4u} 1888 58 0 0 0.2 0.2 {}
T {MXA} 1672 186 0 1 0.2 0.2 {}
T {1u/0.45u} 1672 198 0 1 0.2 0.2 {}
T {MXB} 1888 186 0 0 0.2 0.2 {}
T {1u/0.45u} 1888 198 0 0 0.2 0.2 {}
T {MCA} 1672 324 0 1 0.2 0.2 {}
T {4u/0.45u} 1672 336 0 1 0.2 0.2 {}
T {keeps the VDD swing of A off} 1672 348 0 1 0.18 0.18 {}
T {the pull-down and its gate da} 1672 360 0 1 0.18 0.18 {}
T {MCB} 1888 324 0 0 0.2 0.2 {}
T {4u/0.45u} 1888 336 0 0 0.2 0.2 {}
T {MIA} 1672 466 0 1 0.2 0.2 {}
T {4u/0.45u} 1672 478 0 1 0.2 0.2 {}
T {thirty times the winning} 1672 490 0 1 0.18 0.18 {}
T {side's current, several} 1672 502 0 1 0.18 0.18 {}
T {times ILIM} 1672 514 0 1 0.18 0.18 {}
T {MIB} 1888 466 0 0 0.2 0.2 {}
T {4u/0.45u} 1888 478 0 0 0.2 0.2 {}
T {limited load, pull-down pair and latch} 1480 -60 0 0 0.3 0.3 {}
T {Transistors are sg13_hv_nmos and sg13_hv_pmos,} 2040 40 0 0 0.2 0.2 {}
T {sized W/L, with ng=1 and m=1.} 2040 54 0 0 0.2 0.2 {}
T {MAP} 168 786 0 0 0.2 0.2 {}
T {1u/0.45u} 168 798 0 0 0.2 0.2 {}
T {strong, so ab rises within} 168 810 0 0 0.18 0.18 {}
T {ns as A falls} 168 822 0 0 0.18 0.18 {}
T {MAN} 168 956 0 0 0.2 0.2 {}
T {0.3u/8u} 168 968 0 0 0.2 0.2 {}
T {weak, so the switching point} 168 980 0 0 0.18 0.18 {}
T {sits high and the lift runs} 168 992 0 0 0.18 0.18 {}
T {until A is nearly at VDD} 168 1004 0 0 0.18 0.18 {}
T {MASP} 408 786 0 0 0.2 0.2 {}
T {0.3u/1u} 408 798 0 0 0.2 0.2 {}
T {MASN} 408 956 0 0 0.2 0.2 {}
T {1u/0.45u} 408 968 0 0 0.2 0.2 {}
T {low threshold, so the keeper} 408 980 0 0 0.18 0.18 {}
T {is called while ab is still} 408 992 0 0 0.18 0.18 {}
T {rising} 408 1004 0 0 0.18 0.18 {}
T {MBP} 648 786 0 0 0.2 0.2 {}
T {1u/0.45u} 648 798 0 0 0.2 0.2 {}
T {as MAP} 648 810 0 0 0.18 0.18 {}
T {MBN} 648 956 0 0 0.2 0.2 {}
T {0.3u/8u} 648 968 0 0 0.2 0.2 {}
T {as MAN} 648 980 0 0 0.18 0.18 {}
T {MBSP} 788 786 0 0 0.2 0.2 {}
T {0.3u/1u} 788 798 0 0 0.2 0.2 {}
T {MBSN} 788 956 0 0 0.2 0.2 {}
T {1u/0.45u} 788 968 0 0 0.2 0.2 {}
T {as MASN} 788 980 0 0 0.18 0.18 {}
T {MKBP1} 988 786 0 0 0.2 0.2 {}
T {1u/0.45u} 988 798 0 0 0.2 0.2 {}
T {MKBP2} 1128 786 0 0 0.2 0.2 {}
T {1u/0.45u} 1128 798 0 0 0.2 0.2 {}
T {MKBN1} 988 956 0 0 0.2 0.2 {}
T {1u/0.45u} 988 968 0 0 0.2 0.2 {}
T {MKBN2} 1128 1046 0 0 0.2 0.2 {}
T {1u/0.45u} 1128 1058 0 0 0.2 0.2 {}
T {MKAP1} 1308 786 0 0 0.2 0.2 {}
T {1u/0.45u} 1308 798 0 0 0.2 0.2 {}
T {MKAP2} 1448 786 0 0 0.2 0.2 {}
T {1u/0.45u} 1448 798 0 0 0.2 0.2 {}
T {MKAN1} 1308 956 0 0 0.2 0.2 {}
T {1u/0.45u} 1308 968 0 0 0.2 0.2 {}
T {MKAN2} 1448 1046 0 0 0.2 0.2 {}
T {1u/0.45u} 1448 1058 0 0 0.2 0.2 {}
T {MKDAP} 1628 786 0 0 0.2 0.2 {}
T {0.6u/0.45u} 1628 798 0 0 0.2 0.2 {}
T {MKDAN} 1628 956 0 0 0.2 0.2 {}
T {0.3u/0.45u} 1628 968 0 0 0.2 0.2 {}
T {MKDBP} 1768 786 0 0 0.2 0.2 {}
T {0.6u/0.45u} 1768 798 0 0 0.2 0.2 {}
T {MKDBN} 1768 956 0 0 0.2 0.2 {}
T {0.3u/0.45u} 1768 968 0 0 0.2 0.2 {}
T {MFB2} 2508 1046 0 0 0.2 0.2 {}
T {0.3u/0.45u} 2508 1058 0 0 0.2 0.2 {}
T {MLIFTA} 1948 786 0 0 0.2 0.2 {}
T {1u/0.45u} 1948 798 0 0 0.2 0.2 {}
T {MLIFTB} 2368 786 0 0 0.2 0.2 {}
T {1u/0.45u} 2368 798 0 0 0.2 0.2 {}
T {overrides ILIM so} 2368 810 0 0 0.18 0.18 {}
T {B rises in a few ns} 2368 822 0 0 0.18 0.18 {}
T {MFA} 1948 956 0 0 0.2 0.2 {}
T {0.3u/1u} 1948 968 0 0 0.2 0.2 {}
T {finishes the fall of A, gated} 1948 980 0 0 0.18 0.18 {}
T {by a full-swing buffer, since} 1948 992 0 0 0.18 0.18 {}
T {a keeper on ab itself} 1948 1004 0 0 0.18 0.18 {}
T {stopped ngspice} 1948 1016 0 0 0.18 0.18 {}
T {MFB} 2368 956 0 0 0.2 0.2 {}
T {0.3u/1u} 2368 968 0 0 0.2 0.2 {}
T {as MFA} 2368 980 0 0 0.18 0.18 {}
T {MFA2} 2188 1046 0 0 0.2 0.2 {}
T {0.3u/0.45u} 2188 1058 0 0 0.2 0.2 {}
T {lets go as soon as the} 2188 1070 0 0 0.18 0.18 {}
T {lift on A starts} 2188 1082 0 0 0.18 0.18 {}
T {node sensors} 20 680 0 0 0.3 0.3 {}
T {lift B after A falls} 880 680 0 0 0.3 0.3 {}
T {lift A after B falls} 1200 680 0 0 0.3 0.3 {}
T {fall keepers} 1520 680 0 0 0.3 0.3 {}
T {lift and fall keeper on A and B} 1840 680 0 0 0.3 0.3 {}
T {MSP1} 168 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 168 1378 0 0 0.2 0.2 {}
T {MSN1} 168 1536 0 0 0.2 0.2 {}
T {1.5u/0.45u} 168 1548 0 0 0.2 0.2 {}
T {MSP2} 308 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 308 1378 0 0 0.2 0.2 {}
T {MSN2} 308 1626 0 0 0.2 0.2 {}
T {1.5u/0.45u} 308 1638 0 0 0.2 0.2 {}
T {MSP3} 448 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 448 1378 0 0 0.2 0.2 {}
T {MSN3} 448 1716 0 0 0.2 0.2 {}
T {1.5u/0.45u} 448 1728 0 0 0.2 0.2 {}
T {MRP1} 648 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 648 1378 0 0 0.2 0.2 {}
T {MRN1} 648 1536 0 0 0.2 0.2 {}
T {1.5u/0.45u} 648 1548 0 0 0.2 0.2 {}
T {MRP2} 788 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 788 1378 0 0 0.2 0.2 {}
T {MRN2} 788 1626 0 0 0.2 0.2 {}
T {1.5u/0.45u} 788 1638 0 0 0.2 0.2 {}
T {MRP3} 928 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 928 1378 0 0 0.2 0.2 {}
T {MRN3} 928 1716 0 0 0.2 0.2 {}
T {1.5u/0.45u} 928 1728 0 0 0.2 0.2 {}
T {MQP1} 1128 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 1128 1378 0 0 0.2 0.2 {}
T {MQN1} 1128 1536 0 0 0.2 0.2 {}
T {1u/0.45u} 1128 1548 0 0 0.2 0.2 {}
T {MQP2} 1268 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 1268 1378 0 0 0.2 0.2 {}
T {MQN2} 1268 1626 0 0 0.2 0.2 {}
T {1u/0.45u} 1268 1638 0 0 0.2 0.2 {}
T {MQBP1} 1428 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 1428 1378 0 0 0.2 0.2 {}
T {MQBN1} 1428 1536 0 0 0.2 0.2 {}
T {1u/0.45u} 1428 1548 0 0 0.2 0.2 {}
T {MQBP2} 1568 1366 0 0 0.2 0.2 {}
T {1u/0.45u} 1568 1378 0 0 0.2 0.2 {}
T {MQBN2} 1568 1626 0 0 0.2 0.2 {}
T {1u/0.45u} 1568 1638 0 0 0.2 0.2 {}
T {MPRP} 1768 1366 0 0 0.2 0.2 {}
T {1u/1u} 1768 1378 0 0 0.2 0.2 {}
T {MPRN} 1768 1536 0 0 0.2 0.2 {}
T {0.5u/1u} 1768 1548 0 0 0.2 0.2 {}
T {MOP} 1928 1366 0 0 0.2 0.2 {}
T {2u/0.45u} 1928 1378 0 0 0.2 0.2 {}
T {MON} 1928 1536 0 0 0.2 0.2 {}
T {1u/0.45u} 1928 1548 0 0 0.2 0.2 {}
T {set on A falling} 20 1260 0 0 0.3 0.3 {}
T {reset on B falling} 540 1260 0 0 0.3 0.3 {}
T {latch} 1020 1260 0 0 0.3 0.3 {}
T {pre-driver and output} 1660 1260 0 0 0.3 0.3 {}
N 60 300 60 320 {lab=ILIM}
N 60 380 60 580 {lab=VSS}
N 240 300 240 350 {lab=ILIM}
N 280 300 280 320 {lab=ILIM}
N 280 380 280 580 {lab=VSS}
N 280 350 300 350 {lab=VSS}
N 300 350 300 580 {lab=VSS}
N 380 300 380 350 {lab=ILIM}
N 420 125 420 320 {lab=pb}
N 420 100 420 125 {lab=pb}
N 420 380 420 580 {lab=VSS}
N 420 350 440 350 {lab=VSS}
N 440 350 440 580 {lab=VSS}
N 380 70 380 125 {lab=pb}
N 420 0 420 40 {lab=VDD}
N 420 70 440 70 {lab=VDD}
N 440 0 440 70 {lab=VDD}
N 1020 0 1020 40 {lab=VDD}
N 1020 100 1020 155 {lab=TAIL}
N 980 70 980 125 {lab=pb}
N 1020 240 1020 320 {lab=da}
N 980 435 980 490 {lab=da}
N 980 435 1020 435 {lab=da}
N 1020 520 1020 580 {lab=VSS}
N 780 300 780 350 {lab=ILIM}
N 820 320 1020 320 {lab=da}
N 820 380 820 580 {lab=VSS}
N 820 350 840 350 {lab=VSS}
N 840 350 840 580 {lab=VSS}
N 1100 0 1100 40 {lab=VDD}
N 1100 100 1100 155 {lab=TAIL}
N 1140 70 1140 125 {lab=pb}
N 1100 240 1100 320 {lab=db}
N 1140 435 1140 490 {lab=db}
N 1100 435 1140 435 {lab=db}
N 1100 520 1100 580 {lab=VSS}
N 1340 300 1340 350 {lab=ILIM}
N 1100 320 1300 320 {lab=db}
N 1300 380 1300 580 {lab=VSS}
N 1280 350 1300 350 {lab=VSS}
N 1280 350 1280 580 {lab=VSS}
N 1020 70 1060 70 {lab=VDD}
N 1060 70 1100 70 {lab=VDD}
N 1020 210 1060 210 {lab=VDD}
N 1060 210 1100 210 {lab=VDD}
N 1060 70 1060 210 {lab=VDD}
N 1060 0 1060 70 {lab=VDD}
N 1020 490 1060 490 {lab=VSS}
N 1060 490 1100 490 {lab=VSS}
N 1060 490 1060 580 {lab=VSS}
N 1020 155 1100 155 {lab=TAIL}
N 700 210 980 210 {lab=TAPB}
N 1140 210 1420 210 {lab=TAP}
N 1700 0 1700 40 {lab=VDD}
N 1700 100 1700 180 {lab=ya}
N 1700 240 1700 255 {lab=A}
N 1700 380 1700 460 {lab=xa}
N 1700 520 1700 580 {lab=VSS}
N 1740 70 1740 125 {lab=pb}
N 1740 300 1740 350 {lab=ILIM}
N 1680 210 1700 210 {lab=VDD}
N 1680 70 1680 210 {lab=VDD}
N 1680 70 1700 70 {lab=VDD}
N 1680 350 1700 350 {lab=VSS}
N 1680 350 1680 490 {lab=VSS}
N 1680 490 1700 490 {lab=VSS}
N 1860 0 1860 40 {lab=VDD}
N 1860 100 1860 180 {lab=yb}
N 1860 240 1860 275 {lab=B}
N 1860 380 1860 460 {lab=xb}
N 1860 520 1860 580 {lab=VSS}
N 1820 70 1820 125 {lab=pb}
N 1820 300 1820 350 {lab=ILIM}
N 1860 210 1880 210 {lab=VDD}
N 1880 70 1880 210 {lab=VDD}
N 1860 70 1880 70 {lab=VDD}
N 1860 350 1880 350 {lab=VSS}
N 1880 350 1880 490 {lab=VSS}
N 1860 490 1880 490 {lab=VSS}
N 1700 255 1800 255 {lab=A}
N 1800 210 1800 255 {lab=A}
N 1800 210 1820 210 {lab=A}
N 1760 275 1860 275 {lab=B}
N 1760 210 1760 275 {lab=B}
N 1740 210 1760 210 {lab=B}
N 1020 415 1760 415 {lab=da}
N 1760 415 1760 490 {lab=da}
N 1740 490 1760 490 {lab=da}
N 1140 435 1800 435 {lab=db}
N 1800 435 1800 490 {lab=db}
N 1800 490 1820 490 {lab=db}
N 380 125 420 125 {lab=pb}
N 0 300 60 300 {lab=ILIM}
N 1650 288 1700 288 {lab=A}
N 1860 288 1910 288 {lab=B}
N 0 0 420 0 {lab=VDD}
N 0 580 60 580 {lab=VSS}
N 100 810 100 938 {lab=A}
N 140 840 140 855 {lab=ab}
N 340 810 340 855 {lab=ab}
N 380 840 380 900 {lab=as}
N 580 810 580 938 {lab=B}
N 620 840 620 885 {lab=bb}
N 720 810 720 885 {lab=bb}
N 760 840 760 915 {lab=bs}
N 920 810 920 855 {lab=ab}
N 1060 810 1060 938 {lab=qb}
N 960 840 1100 840 {lab=kb}
N 960 840 960 870 {lab=kb}
N 960 1010 960 1030 {lab=kbm}
N 960 1030 1100 1030 {lab=kbm}
N 1100 1030 1100 1040 {lab=kbm}
N 1240 810 1240 885 {lab=bb}
N 1380 810 1380 938 {lab=q}
N 1280 840 1420 840 {lab=ka}
N 1280 840 1280 855 {lab=ka}
N 1280 1010 1280 1030 {lab=kam}
N 1280 1030 1420 1030 {lab=kam}
N 1420 1030 1420 1040 {lab=kam}
N 1560 810 1560 900 {lab=as}
N 1600 840 1600 900 {lab=kda}
N 1700 810 1700 915 {lab=bs}
N 1740 840 1740 885 {lab=kdb}
N 1920 840 1920 938 {lab=A}
N 1920 1010 1920 1030 {lab=fa}
N 1920 1030 2160 1030 {lab=fa}
N 2160 1030 2160 1040 {lab=fa}
N 2340 840 2340 938 {lab=B}
N 2340 1010 2340 1030 {lab=fb}
N 2340 1030 2480 1030 {lab=fb}
N 2480 1030 2480 1040 {lab=fb}
N 140 740 140 780 {lab=VDD}
N 140 810 160 810 {lab=VDD}
N 160 740 160 810 {lab=VDD}
N 140 1010 140 1160 {lab=VSS}
N 140 980 160 980 {lab=VSS}
N 160 980 160 1160 {lab=VSS}
N 380 740 380 780 {lab=VDD}
N 380 810 400 810 {lab=VDD}
N 400 740 400 810 {lab=VDD}
N 380 1010 380 1160 {lab=VSS}
N 380 980 400 980 {lab=VSS}
N 400 980 400 1160 {lab=VSS}
N 620 740 620 780 {lab=VDD}
N 620 810 640 810 {lab=VDD}
N 640 740 640 810 {lab=VDD}
N 620 1010 620 1160 {lab=VSS}
N 620 980 640 980 {lab=VSS}
N 640 980 640 1160 {lab=VSS}
N 760 740 760 780 {lab=VDD}
N 760 810 780 810 {lab=VDD}
N 780 740 780 810 {lab=VDD}
N 760 1010 760 1160 {lab=VSS}
N 760 980 780 980 {lab=VSS}
N 780 980 780 1160 {lab=VSS}
N 960 740 960 780 {lab=VDD}
N 960 810 980 810 {lab=VDD}
N 980 740 980 810 {lab=VDD}
N 960 980 980 980 {lab=VSS}
N 980 980 980 1160 {lab=VSS}
N 1100 740 1100 780 {lab=VDD}
N 1100 810 1120 810 {lab=VDD}
N 1120 740 1120 810 {lab=VDD}
N 1100 1100 1100 1160 {lab=VSS}
N 1100 1070 1120 1070 {lab=VSS}
N 1120 1070 1120 1160 {lab=VSS}
N 1280 740 1280 780 {lab=VDD}
N 1280 810 1300 810 {lab=VDD}
N 1300 740 1300 810 {lab=VDD}
N 1280 980 1300 980 {lab=VSS}
N 1300 980 1300 1160 {lab=VSS}
N 1420 740 1420 780 {lab=VDD}
N 1420 810 1440 810 {lab=VDD}
N 1440 740 1440 810 {lab=VDD}
N 1420 1100 1420 1160 {lab=VSS}
N 1420 1070 1440 1070 {lab=VSS}
N 1440 1070 1440 1160 {lab=VSS}
N 1600 740 1600 780 {lab=VDD}
N 1600 810 1620 810 {lab=VDD}
N 1620 740 1620 810 {lab=VDD}
N 1600 1010 1600 1160 {lab=VSS}
N 1600 980 1620 980 {lab=VSS}
N 1620 980 1620 1160 {lab=VSS}
N 1740 740 1740 780 {lab=VDD}
N 1740 810 1760 810 {lab=VDD}
N 1760 740 1760 810 {lab=VDD}
N 1740 1010 1740 1160 {lab=VSS}
N 1740 980 1760 980 {lab=VSS}
N 1760 980 1760 1160 {lab=VSS}
N 1920 740 1920 780 {lab=VDD}
N 1920 810 1940 810 {lab=VDD}
N 1940 740 1940 810 {lab=VDD}
N 1920 980 1940 980 {lab=VSS}
N 1940 980 1940 1160 {lab=VSS}
N 2160 1100 2160 1160 {lab=VSS}
N 2160 1070 2180 1070 {lab=VSS}
N 2180 1070 2180 1160 {lab=VSS}
N 2340 740 2340 780 {lab=VDD}
N 2340 810 2360 810 {lab=VDD}
N 2360 740 2360 810 {lab=VDD}
N 2340 980 2360 980 {lab=VSS}
N 2360 980 2360 1160 {lab=VSS}
N 2480 1100 2480 1160 {lab=VSS}
N 2480 1070 2500 1070 {lab=VSS}
N 2500 1070 2500 1160 {lab=VSS}
N 140 855 340 855 {lab=ab}
N 340 855 920 855 {lab=ab}
N 380 900 1560 900 {lab=as}
N 620 885 720 885 {lab=bb}
N 720 885 1240 885 {lab=bb}
N 760 915 1700 915 {lab=bs}
N 960 870 2300 870 {lab=kb}
N 2300 870 2440 870 {lab=kb}
N 1280 855 1880 855 {lab=ka}
N 1880 855 2120 855 {lab=ka}
N 1600 900 1880 900 {lab=kda}
N 1740 885 2300 885 {lab=kdb}
N 1880 810 1880 855 {lab=ka}
N 1880 900 1880 980 {lab=kda}
N 2120 855 2120 1070 {lab=ka}
N 2300 810 2300 870 {lab=kb}
N 2300 885 2300 980 {lab=kdb}
N 2440 870 2440 1070 {lab=kb}
N 60 938 100 938 {lab=A}
N 540 938 580 938 {lab=B}
N 1020 938 1060 938 {lab=qb}
N 1340 938 1380 938 {lab=q}
N 1920 938 1960 938 {lab=A}
N 2340 938 2380 938 {lab=B}
N 0 740 140 740 {lab=VDD}
N 0 1160 140 1160 {lab=VSS}
N 100 1390 100 1518 {lab=ab}
N 240 1390 240 1518 {lab=bs}
N 380 1390 380 1518 {lab=qb}
N 140 1420 420 1420 {lab=setn}
N 140 1420 140 1435 {lab=setn}
N 140 1590 140 1610 {lab=s1}
N 140 1610 280 1610 {lab=s1}
N 280 1610 280 1620 {lab=s1}
N 280 1680 280 1700 {lab=s2}
N 280 1700 420 1700 {lab=s2}
N 420 1700 420 1710 {lab=s2}
N 580 1390 580 1518 {lab=bb}
N 720 1390 720 1518 {lab=as}
N 860 1390 860 1518 {lab=q}
N 620 1420 900 1420 {lab=resetn}
N 620 1420 620 1450 {lab=resetn}
N 620 1590 620 1610 {lab=r1}
N 620 1610 760 1610 {lab=r1}
N 760 1610 760 1620 {lab=r1}
N 760 1680 760 1700 {lab=r2}
N 760 1700 900 1700 {lab=r2}
N 900 1700 900 1710 {lab=r2}
N 1060 1390 1060 1435 {lab=setn}
N 1200 1390 1200 1480 {lab=qb}
N 1100 1420 1240 1420 {lab=q}
N 1100 1420 1100 1465 {lab=q}
N 1100 1590 1100 1610 {lab=qm}
N 1100 1610 1240 1610 {lab=qm}
N 1240 1610 1240 1620 {lab=qm}
N 1360 1390 1360 1450 {lab=resetn}
N 1500 1390 1500 1465 {lab=q}
N 1400 1420 1540 1420 {lab=qb}
N 1400 1420 1400 1480 {lab=qb}
N 1400 1590 1400 1610 {lab=qbm}
N 1400 1610 1540 1610 {lab=qbm}
N 1540 1610 1540 1620 {lab=qbm}
N 1700 1390 1700 1465 {lab=q}
N 1740 1420 1740 1435 {lab=qd}
N 1860 1390 1860 1435 {lab=qd}
N 1900 1420 1900 1475 {lab=CLK}
N 140 1320 140 1360 {lab=VDD}
N 140 1390 160 1390 {lab=VDD}
N 160 1320 160 1390 {lab=VDD}
N 140 1560 160 1560 {lab=VSS}
N 160 1560 160 1830 {lab=VSS}
N 280 1320 280 1360 {lab=VDD}
N 280 1390 300 1390 {lab=VDD}
N 300 1320 300 1390 {lab=VDD}
N 280 1650 300 1650 {lab=VSS}
N 300 1650 300 1830 {lab=VSS}
N 420 1320 420 1360 {lab=VDD}
N 420 1390 440 1390 {lab=VDD}
N 440 1320 440 1390 {lab=VDD}
N 420 1770 420 1830 {lab=VSS}
N 420 1740 440 1740 {lab=VSS}
N 440 1740 440 1830 {lab=VSS}
N 620 1320 620 1360 {lab=VDD}
N 620 1390 640 1390 {lab=VDD}
N 640 1320 640 1390 {lab=VDD}
N 620 1560 640 1560 {lab=VSS}
N 640 1560 640 1830 {lab=VSS}
N 760 1320 760 1360 {lab=VDD}
N 760 1390 780 1390 {lab=VDD}
N 780 1320 780 1390 {lab=VDD}
N 760 1650 780 1650 {lab=VSS}
N 780 1650 780 1830 {lab=VSS}
N 900 1320 900 1360 {lab=VDD}
N 900 1390 920 1390 {lab=VDD}
N 920 1320 920 1390 {lab=VDD}
N 900 1770 900 1830 {lab=VSS}
N 900 1740 920 1740 {lab=VSS}
N 920 1740 920 1830 {lab=VSS}
N 1100 1320 1100 1360 {lab=VDD}
N 1100 1390 1120 1390 {lab=VDD}
N 1120 1320 1120 1390 {lab=VDD}
N 1100 1560 1120 1560 {lab=VSS}
N 1120 1560 1120 1830 {lab=VSS}
N 1240 1320 1240 1360 {lab=VDD}
N 1240 1390 1260 1390 {lab=VDD}
N 1260 1320 1260 1390 {lab=VDD}
N 1240 1680 1240 1830 {lab=VSS}
N 1240 1650 1260 1650 {lab=VSS}
N 1260 1650 1260 1830 {lab=VSS}
N 1400 1320 1400 1360 {lab=VDD}
N 1400 1390 1420 1390 {lab=VDD}
N 1420 1320 1420 1390 {lab=VDD}
N 1400 1560 1420 1560 {lab=VSS}
N 1420 1560 1420 1830 {lab=VSS}
N 1540 1320 1540 1360 {lab=VDD}
N 1540 1390 1560 1390 {lab=VDD}
N 1560 1320 1560 1390 {lab=VDD}
N 1540 1680 1540 1830 {lab=VSS}
N 1540 1650 1560 1650 {lab=VSS}
N 1560 1650 1560 1830 {lab=VSS}
N 1740 1320 1740 1360 {lab=VDD}
N 1740 1390 1760 1390 {lab=VDD}
N 1760 1320 1760 1390 {lab=VDD}
N 1740 1590 1740 1830 {lab=VSS}
N 1740 1560 1760 1560 {lab=VSS}
N 1760 1560 1760 1830 {lab=VSS}
N 1900 1320 1900 1360 {lab=VDD}
N 1900 1390 1920 1390 {lab=VDD}
N 1920 1320 1920 1390 {lab=VDD}
N 1900 1590 1900 1830 {lab=VSS}
N 1900 1560 1920 1560 {lab=VSS}
N 1920 1560 1920 1830 {lab=VSS}
N 140 1435 1060 1435 {lab=setn}
N 620 1450 1360 1450 {lab=resetn}
N 1100 1465 1500 1465 {lab=q}
N 1500 1465 1700 1465 {lab=q}
N 1200 1480 1400 1480 {lab=qb}
N 1740 1435 1860 1435 {lab=qd}
N 60 1518 100 1518 {lab=ab}
N 200 1518 240 1518 {lab=bs}
N 340 1518 380 1518 {lab=qb}
N 540 1518 580 1518 {lab=bb}
N 680 1518 720 1518 {lab=as}
N 820 1518 860 1518 {lab=q}
N 1900 1475 1980 1475 {lab=CLK}
N 0 1320 140 1320 {lab=VDD}
N 0 1830 160 1830 {lab=VSS}
N 1020 155 1020 180 {lab=TAIL}
N 1020 320 1020 415 {lab=da}
N 1100 155 1100 180 {lab=TAIL}
N 1100 320 1100 435 {lab=db}
N 1700 288 1700 320 {lab=A}
N 1700 255 1700 288 {lab=A}
N 1680 0 1680 70 {lab=VDD}
N 1680 490 1680 580 {lab=VSS}
N 1860 288 1860 320 {lab=B}
N 1860 275 1860 288 {lab=B}
N 1880 0 1880 70 {lab=VDD}
N 1880 490 1880 580 {lab=VSS}
N 1740 125 1820 125 {lab=pb}
N 1140 125 1740 125 {lab=pb}
N 420 125 980 125 {lab=pb}
N 240 300 280 300 {lab=ILIM}
N 60 300 240 300 {lab=ILIM}
N 1020 0 1060 0 {lab=VDD}
N 420 0 440 0 {lab=VDD}
N 280 580 300 580 {lab=VSS}
N 60 580 280 580 {lab=VSS}
N 100 938 100 980 {lab=A}
N 140 855 140 950 {lab=ab}
N 340 855 340 980 {lab=ab}
N 380 900 380 950 {lab=as}
N 580 938 580 980 {lab=B}
N 620 885 620 950 {lab=bb}
N 720 885 720 980 {lab=bb}
N 760 915 760 950 {lab=bs}
N 920 855 920 980 {lab=ab}
N 1060 938 1060 1070 {lab=qb}
N 960 870 960 950 {lab=kb}
N 1240 885 1240 980 {lab=bb}
N 1380 938 1380 1070 {lab=q}
N 1280 855 1280 950 {lab=ka}
N 1560 900 1560 980 {lab=as}
N 1600 900 1600 950 {lab=kda}
N 1700 915 1700 980 {lab=bs}
N 1740 885 1740 950 {lab=kdb}
N 1920 938 1920 950 {lab=A}
N 2340 938 2340 950 {lab=B}
N 1620 740 1740 740 {lab=VDD}
N 780 740 960 740 {lab=VDD}
N 380 740 400 740 {lab=VDD}
N 140 740 160 740 {lab=VDD}
N 2360 1160 2480 1160 {lab=VSS}
N 980 1160 1100 1160 {lab=VSS}
N 380 1160 400 1160 {lab=VSS}
N 140 1160 160 1160 {lab=VSS}
N 100 1518 100 1560 {lab=ab}
N 240 1518 240 1650 {lab=bs}
N 380 1518 380 1740 {lab=qb}
N 140 1435 140 1530 {lab=setn}
N 580 1518 580 1560 {lab=bb}
N 720 1518 720 1650 {lab=as}
N 860 1518 860 1740 {lab=q}
N 620 1450 620 1530 {lab=resetn}
N 1060 1435 1060 1560 {lab=setn}
N 1200 1480 1200 1650 {lab=qb}
N 1100 1465 1100 1530 {lab=q}
N 1360 1450 1360 1560 {lab=resetn}
N 1500 1465 1500 1650 {lab=q}
N 1400 1480 1400 1530 {lab=qb}
N 1700 1465 1700 1560 {lab=q}
N 1740 1435 1740 1530 {lab=qd}
N 1860 1435 1860 1560 {lab=qd}
N 1900 1475 1900 1530 {lab=CLK}
N 1120 1320 1240 1320 {lab=VDD}
N 280 1320 300 1320 {lab=VDD}
N 140 1320 160 1320 {lab=VDD}
N 440 1830 640 1830 {lab=VSS}
N 160 1830 300 1830 {lab=VSS}
N 1020 435 1020 460 {lab=da}
N 1020 415 1020 435 {lab=da}
N 1100 435 1100 460 {lab=db}
N 980 125 1140 125 {lab=pb}
N 1740 300 1820 300 {lab=ILIM}
N 280 300 380 300 {lab=ILIM}
N 1100 0 1680 0 {lab=VDD}
N 1060 0 1100 0 {lab=VDD}
N 440 0 1020 0 {lab=VDD}
N 1300 580 1680 580 {lab=VSS}
N 840 580 1020 580 {lab=VSS}
N 300 580 420 580 {lab=VSS}
N 1740 740 1760 740 {lab=VDD}
N 1440 740 1600 740 {lab=VDD}
N 980 740 1100 740 {lab=VDD}
N 960 740 980 740 {lab=VDD}
N 620 740 640 740 {lab=VDD}
N 400 740 620 740 {lab=VDD}
N 160 740 380 740 {lab=VDD}
N 2480 1160 2500 1160 {lab=VSS}
N 2180 1160 2360 1160 {lab=VSS}
N 1940 1160 2160 1160 {lab=VSS}
N 1120 1160 1300 1160 {lab=VSS}
N 1100 1160 1120 1160 {lab=VSS}
N 640 1160 760 1160 {lab=VSS}
N 400 1160 620 1160 {lab=VSS}
N 160 1160 380 1160 {lab=VSS}
N 1420 1320 1540 1320 {lab=VDD}
N 1260 1320 1400 1320 {lab=VDD}
N 1240 1320 1260 1320 {lab=VDD}
N 420 1320 440 1320 {lab=VDD}
N 300 1320 420 1320 {lab=VDD}
N 160 1320 280 1320 {lab=VDD}
N 1120 1830 1240 1830 {lab=VSS}
N 640 1830 780 1830 {lab=VSS}
N 420 1830 440 1830 {lab=VSS}
N 300 1830 420 1830 {lab=VSS}
N 780 300 1340 300 {lab=ILIM}
N 380 300 780 300 {lab=ILIM}
N 1700 0 1860 0 {lab=VDD}
N 1680 0 1700 0 {lab=VDD}
N 1680 580 1700 580 {lab=VSS}
N 1020 580 1060 580 {lab=VSS}
N 420 580 440 580 {lab=VSS}
N 1760 740 1920 740 {lab=VDD}
N 1600 740 1620 740 {lab=VDD}
N 1280 740 1300 740 {lab=VDD}
N 1100 740 1120 740 {lab=VDD}
N 640 740 760 740 {lab=VDD}
N 2160 1160 2180 1160 {lab=VSS}
N 1420 1160 1440 1160 {lab=VSS}
N 1300 1160 1420 1160 {lab=VSS}
N 760 1160 780 1160 {lab=VSS}
N 620 1160 640 1160 {lab=VSS}
N 1560 1320 1740 1320 {lab=VDD}
N 1540 1320 1560 1320 {lab=VDD}
N 1400 1320 1420 1320 {lab=VDD}
N 780 1320 900 1320 {lab=VDD}
N 440 1320 620 1320 {lab=VDD}
N 1420 1830 1540 1830 {lab=VSS}
N 1240 1830 1260 1830 {lab=VSS}
N 900 1830 920 1830 {lab=VSS}
N 780 1830 900 1830 {lab=VSS}
N 1340 300 1740 300 {lab=ILIM}
N 1860 0 1880 0 {lab=VDD}
N 1860 580 1880 580 {lab=VSS}
N 1700 580 1860 580 {lab=VSS}
N 1100 580 1280 580 {lab=VSS}
N 1060 580 1100 580 {lab=VSS}
N 440 580 820 580 {lab=VSS}
N 1940 740 2340 740 {lab=VDD}
N 1920 740 1940 740 {lab=VDD}
N 1300 740 1420 740 {lab=VDD}
N 1120 740 1280 740 {lab=VDD}
N 760 740 780 740 {lab=VDD}
N 1600 1160 1620 1160 {lab=VSS}
N 1440 1160 1600 1160 {lab=VSS}
N 780 1160 980 1160 {lab=VSS}
N 1740 1320 1760 1320 {lab=VDD}
N 900 1320 920 1320 {lab=VDD}
N 620 1320 640 1320 {lab=VDD}
N 1540 1830 1560 1830 {lab=VSS}
N 1260 1830 1420 1830 {lab=VSS}
N 920 1830 1120 1830 {lab=VSS}
N 1280 580 1300 580 {lab=VSS}
N 820 580 840 580 {lab=VSS}
N 2340 740 2360 740 {lab=VDD}
N 1420 740 1440 740 {lab=VDD}
N 1740 1160 1760 1160 {lab=VSS}
N 1620 1160 1740 1160 {lab=VSS}
N 1760 1320 1900 1320 {lab=VDD}
N 920 1320 1100 1320 {lab=VDD}
N 640 1320 760 1320 {lab=VDD}
N 1900 1830 1920 1830 {lab=VSS}
N 1740 1830 1760 1830 {lab=VSS}
N 1560 1830 1740 1830 {lab=VSS}
N 1760 1160 1940 1160 {lab=VSS}
N 1900 1320 1920 1320 {lab=VDD}
N 1100 1320 1120 1320 {lab=VDD}
N 760 1320 780 1320 {lab=VDD}
N 1760 1830 1900 1830 {lab=VSS}
C {iopin.sym} 0 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 580 0 1 {name=p1 lab=VSS}
C {iopin.sym} 1420 210 0 0 {name=p2 lab=TAP}
C {iopin.sym} 700 210 0 1 {name=p3 lab=TAPB}
C {iopin.sym} 0 300 0 1 {name=p4 lab=ILIM}
C {iopin.sym} 1980 1475 0 0 {name=p5 lab=CLK}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 350 0 0 {name=MD model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 350 0 0 {name=MC model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 70 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 60 350 0 0 {name=CD model=cap_cmim spiceprefix=X m=1 w=10u l=10u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 70 0 1 {name=MLA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 70 0 0 {name=MLB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 210 0 1 {name=MXA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 210 0 0 {name=MXB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 70 0 0 {name=MTA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 70 0 1 {name=MTB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 210 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 210 0 1 {name=MPB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 490 0 0 {name=MDA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 490 0 1 {name=MDB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 350 0 0 {name=MKA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 350 0 1 {name=MKB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=4u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 490 0 1 {name=MIA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 490 0 0 {name=MIB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 350 0 1 {name=MCA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 350 0 0 {name=MCB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 980 0 0 {name=MAN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=8u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 810 0 0 {name=MAP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 980 0 0 {name=MASN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 810 0 0 {name=MASP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 980 0 0 {name=MBN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=8u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 810 0 0 {name=MBP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 980 0 0 {name=MBSN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 810 0 0 {name=MBSP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 980 0 0 {name=MKDAN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 810 0 0 {name=MKDAP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.6u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 980 0 0 {name=MFA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1070 0 0 {name=MFA2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 980 0 0 {name=MKDBN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 810 0 0 {name=MKDBP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.6u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 980 0 0 {name=MFB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1070 0 0 {name=MFB2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 980 0 0 {name=MKBN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1070 0 0 {name=MKBN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 810 0 0 {name=MKBP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 810 0 0 {name=MKBP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 810 0 0 {name=MLIFTB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 980 0 0 {name=MKAN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1070 0 0 {name=MKAN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 810 0 0 {name=MKAP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 810 0 0 {name=MKAP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 810 0 0 {name=MLIFTA model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 1560 0 0 {name=MSN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1650 0 0 {name=MSN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1740 0 0 {name=MSN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 1390 0 0 {name=MSP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1390 0 0 {name=MSP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1390 0 0 {name=MSP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1560 0 0 {name=MRN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1650 0 0 {name=MRN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1740 0 0 {name=MRN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1390 0 0 {name=MRP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1390 0 0 {name=MRP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 1390 0 0 {name=MRP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1560 0 0 {name=MQN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1650 0 0 {name=MQN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1390 0 0 {name=MQP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 1390 0 0 {name=MQP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1560 0 0 {name=MQBN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 1650 0 0 {name=MQBN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1390 0 0 {name=MQBP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 1390 0 0 {name=MQBP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1560 0 0 {name=MPRN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 1390 0 0 {name=MPRP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=1u hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 1560 0 0 {name=MON model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.45u hide_texts=true}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 1390 0 0 {name=MOP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=0.45u hide_texts=true}
C {lab_wire.sym} 520 125 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1020 172 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1650 288 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 1910 288 0 1 {name=l4 sig_type=std_logic lab=B}
C {lab_wire.sym} 1700 160 0 1 {name=l5 sig_type=std_logic lab=ya}
C {lab_wire.sym} 1860 160 0 0 {name=l6 sig_type=std_logic lab=yb}
C {lab_wire.sym} 1700 402 0 1 {name=l7 sig_type=std_logic lab=xa}
C {lab_wire.sym} 1860 402 0 0 {name=l8 sig_type=std_logic lab=xb}
C {lab_wire.sym} 1580 415 0 0 {name=l9 sig_type=std_logic lab=da}
C {lab_wire.sym} 1580 435 0 0 {name=l10 sig_type=std_logic lab=db}
C {lab_pin.sym} 60 938 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 938 0 0 {name=l12 sig_type=std_logic lab=B}
C {lab_pin.sym} 1020 938 0 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1340 938 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 1960 938 0 1 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 2380 938 0 1 {name=l16 sig_type=std_logic lab=B}
C {lab_wire.sym} 220 855 0 0 {name=l17 sig_type=std_logic lab=ab}
C {lab_wire.sym} 460 900 0 0 {name=l18 sig_type=std_logic lab=as}
C {lab_wire.sym} 680 885 0 0 {name=l19 sig_type=std_logic lab=bb}
C {lab_wire.sym} 820 915 0 0 {name=l20 sig_type=std_logic lab=bs}
C {lab_wire.sym} 1160 870 0 0 {name=l21 sig_type=std_logic lab=kb}
C {lab_wire.sym} 1480 855 0 0 {name=l22 sig_type=std_logic lab=ka}
C {lab_wire.sym} 1670 900 0 0 {name=l23 sig_type=std_logic lab=kda}
C {lab_wire.sym} 1810 885 0 0 {name=l24 sig_type=std_logic lab=kdb}
C {lab_wire.sym} 1088 1030 0 0 {name=l25 sig_type=std_logic lab=kbm}
C {lab_wire.sym} 1408 1030 0 0 {name=l26 sig_type=std_logic lab=kam}
C {lab_wire.sym} 2148 1030 0 0 {name=l27 sig_type=std_logic lab=fa}
C {lab_wire.sym} 2468 1030 0 0 {name=l28 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 740 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1160 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1518 0 0 {name=l31 sig_type=std_logic lab=ab}
C {lab_pin.sym} 200 1518 0 0 {name=l32 sig_type=std_logic lab=bs}
C {lab_pin.sym} 340 1518 0 0 {name=l33 sig_type=std_logic lab=qb}
C {lab_pin.sym} 540 1518 0 0 {name=l34 sig_type=std_logic lab=bb}
C {lab_pin.sym} 680 1518 0 0 {name=l35 sig_type=std_logic lab=as}
C {lab_pin.sym} 820 1518 0 0 {name=l36 sig_type=std_logic lab=q}
C {lab_wire.sym} 460 1435 0 0 {name=l37 sig_type=std_logic lab=setn}
C {lab_wire.sym} 940 1450 0 0 {name=l38 sig_type=std_logic lab=resetn}
C {lab_wire.sym} 1680 1465 0 0 {name=l39 sig_type=std_logic lab=q}
C {lab_wire.sym} 1340 1480 0 0 {name=l40 sig_type=std_logic lab=qb}
C {lab_wire.sym} 1840 1435 0 0 {name=l41 sig_type=std_logic lab=qd}
C {lab_wire.sym} 210 1610 0 0 {name=l42 sig_type=std_logic lab=s1}
C {lab_wire.sym} 350 1700 0 0 {name=l43 sig_type=std_logic lab=s2}
C {lab_wire.sym} 690 1610 0 0 {name=l44 sig_type=std_logic lab=r1}
C {lab_wire.sym} 830 1700 0 0 {name=l45 sig_type=std_logic lab=r2}
C {lab_wire.sym} 1170 1610 0 0 {name=l46 sig_type=std_logic lab=qm}
C {lab_wire.sym} 1470 1610 0 0 {name=l47 sig_type=std_logic lab=qbm}
C {lab_pin.sym} 0 1320 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1830 0 0 {name=l49 sig_type=std_logic lab=VSS}
