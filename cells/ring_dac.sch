v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_dac  ring current DAC, reference bands and 10 fine bits} -300 -560 0 0 0.4 0.4 {}
T {The band segments join the reference diode while their band bit is low. Every fine bit switches a binary-weighted copy of the main source onto vring. The bands are wide enough to hold 3.6 to 4.4 GHz with the reference current spread over temperature and passives.} -300 -510 0 0 0.2 0.2 {}
T {reference} -300 -440 0 0 0.3 0.3 {}
T {200f: holds vbp against drain} 30 -190 0 0 0.2 0.2 {}
T {coupling from vring} 30 -175 0 0 0.2 0.2 {}
T {125k: reference current} 215 40 0 0 0.2 0.2 {}
T {about 3.9 uA at tt} 215 55 0 0 0.2 0.2 {}
T {1 fin x 80: fixed part of the} 680 -250 0 0 0.2 0.2 {}
T {reference diode, sets the top} 680 -235 0 0 0.2 0.2 {}
T {band} 680 -220 0 0 0.2 0.2 {}
T {1 fin x 20: band 0 segment} 1080 -250 0 0 0.2 0.2 {}
T {of the reference diode} 1080 -235 0 0 0.2 0.2 {}
T {1 fin x 20: joins the} 1080 -130 0 0 0.2 0.2 {}
T {segment while band0 is} 1080 -115 0 0 0.2 0.2 {}
T {low, rvt for low leakage} 1080 -100 0 0 0.2 0.2 {}
T {1 fin x 40: band 1 segment} 1480 -250 0 0 0.2 0.2 {}
T {of the reference diode} 1480 -235 0 0 0.2 0.2 {}
T {1 fin x 40: joins the} 1480 -130 0 0 0.2 0.2 {}
T {segment while band1 is} 1480 -115 0 0 0.2 0.2 {}
T {low, rvt for low leakage} 1480 -100 0 0 0.2 0.2 {}
T {1 fin x 80: band 2 segment} 1880 -250 0 0 0.2 0.2 {}
T {of the reference diode} 1880 -235 0 0 0.2 0.2 {}
T {1 fin x 80: joins the} 1880 -130 0 0 0.2 0.2 {}
T {segment while band2 is} 1880 -115 0 0 0.2 0.2 {}
T {low, rvt for low leakage} 1880 -100 0 0 0.2 0.2 {}
T {1 fin x 160: band 3 segment} 2280 -250 0 0 0.2 0.2 {}
T {of the reference diode} 2280 -235 0 0 0.2 0.2 {}
T {1 fin x 160: joins the} 2280 -130 0 0 0.2 0.2 {}
T {segment while band3 is} 2280 -115 0 0 0.2 0.2 {}
T {low, rvt for low leakage} 2280 -100 0 0 0.2 0.2 {}
T {ring current, fine bits 0 to 4} -300 360 0 0 0.3 0.3 {}
T {1 fin x 3100: fixed ring} 280 550 0 0 0.2 0.2 {}
T {current, sets the fine} 280 565 0 0 0.2 0.2 {}
T {step near 0.02 %} 280 580 0 0 0.2 0.2 {}
T {100f: decouples} 15 790 0 0 0.2 0.2 {}
T {the ring supply} 15 805 0 0 0.2 0.2 {}
T {1 fin: fine bit 0, binary-} 680 550 0 0 0.2 0.2 {}
T {weighted unit of the main} 680 565 0 0 0.2 0.2 {}
T {source} 680 580 0 0 0.2 0.2 {}
T {1 fin: switch of fine bit} 680 670 0 0 0.2 0.2 {}
T {0, rvt for low leakage} 680 685 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 680 852 0 0 0.2 0.2 {}
T {static load only} 680 867 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 680 972 0 0 0.2 0.2 {}
T {1 fin x 2: fine bit 1,} 1080 550 0 0 0.2 0.2 {}
T {binary-weighted unit of} 1080 565 0 0 0.2 0.2 {}
T {the main source} 1080 580 0 0 0.2 0.2 {}
T {1 fin x 2: switch of fine} 1080 670 0 0 0.2 0.2 {}
T {bit 1, rvt for low leakage} 1080 685 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 1080 852 0 0 0.2 0.2 {}
T {static load only} 1080 867 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 1080 972 0 0 0.2 0.2 {}
T {1 fin x 4: fine bit 2,} 1480 550 0 0 0.2 0.2 {}
T {binary-weighted unit of} 1480 565 0 0 0.2 0.2 {}
T {the main source} 1480 580 0 0 0.2 0.2 {}
T {1 fin x 4: switch of fine} 1480 670 0 0 0.2 0.2 {}
T {bit 2, rvt for low leakage} 1480 685 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 1480 852 0 0 0.2 0.2 {}
T {static load only} 1480 867 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 1480 972 0 0 0.2 0.2 {}
T {1 fin x 8: fine bit 3,} 1880 550 0 0 0.2 0.2 {}
T {binary-weighted unit of} 1880 565 0 0 0.2 0.2 {}
T {the main source} 1880 580 0 0 0.2 0.2 {}
T {1 fin x 8: switch of fine} 1880 670 0 0 0.2 0.2 {}
T {bit 3, rvt for low leakage} 1880 685 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 1880 852 0 0 0.2 0.2 {}
T {static load only} 1880 867 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 1880 972 0 0 0.2 0.2 {}
T {1 fin x 16: fine bit 4,} 2280 550 0 0 0.2 0.2 {}
T {binary-weighted unit of} 2280 565 0 0 0.2 0.2 {}
T {the main source} 2280 580 0 0 0.2 0.2 {}
T {1 fin x 16: switch of fine} 2280 670 0 0 0.2 0.2 {}
T {bit 4, rvt for low leakage} 2280 685 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 2280 852 0 0 0.2 0.2 {}
T {static load only} 2280 867 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 2280 972 0 0 0.2 0.2 {}
T {ring current, fine bits 5 to 9, enable inverter} -300 1160 0 0 0.3 0.3 {}
T {1 fin x 32: fine bit 5,} 680 1350 0 0 0.2 0.2 {}
T {binary-weighted unit of} 680 1365 0 0 0.2 0.2 {}
T {the main source} 680 1380 0 0 0.2 0.2 {}
T {1 fin x 32: switch of fine} 680 1470 0 0 0.2 0.2 {}
T {bit 5, rvt for low leakage} 680 1485 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 680 1652 0 0 0.2 0.2 {}
T {static load only} 680 1667 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 680 1772 0 0 0.2 0.2 {}
T {1 fin x 64: fine bit 6,} 1080 1350 0 0 0.2 0.2 {}
T {binary-weighted unit of} 1080 1365 0 0 0.2 0.2 {}
T {the main source} 1080 1380 0 0 0.2 0.2 {}
T {1 fin x 64: switch of fine} 1080 1470 0 0 0.2 0.2 {}
T {bit 6, rvt for low leakage} 1080 1485 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 1080 1652 0 0 0.2 0.2 {}
T {static load only} 1080 1667 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 1080 1772 0 0 0.2 0.2 {}
T {1 fin x 128: fine bit 7,} 1480 1350 0 0 0.2 0.2 {}
T {binary-weighted unit of} 1480 1365 0 0 0.2 0.2 {}
T {the main source} 1480 1380 0 0 0.2 0.2 {}
T {1 fin x 128: switch of} 1480 1470 0 0 0.2 0.2 {}
T {fine bit 7, rvt for low} 1480 1485 0 0 0.2 0.2 {}
T {leakage} 1480 1500 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 1480 1652 0 0 0.2 0.2 {}
T {static load only} 1480 1667 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 1480 1772 0 0 0.2 0.2 {}
T {1 fin x 256: fine bit 8,} 1880 1350 0 0 0.2 0.2 {}
T {binary-weighted unit of} 1880 1365 0 0 0.2 0.2 {}
T {the main source} 1880 1380 0 0 0.2 0.2 {}
T {1 fin x 256: switch of} 1880 1470 0 0 0.2 0.2 {}
T {fine bit 8, rvt for low} 1880 1485 0 0 0.2 0.2 {}
T {leakage} 1880 1500 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 1880 1652 0 0 0.2 0.2 {}
T {static load only} 1880 1667 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 1880 1772 0 0 0.2 0.2 {}
T {1 fin x 512: fine bit 9,} 2280 1350 0 0 0.2 0.2 {}
T {binary-weighted unit of} 2280 1365 0 0 0.2 0.2 {}
T {the main source} 2280 1380 0 0 0.2 0.2 {}
T {1 fin x 512: switch of} 2280 1470 0 0 0.2 0.2 {}
T {fine bit 9, rvt for low} 2280 1485 0 0 0.2 0.2 {}
T {leakage} 2280 1500 0 0 0.2 0.2 {}
T {1 fin: bit inverter,} 2280 1652 0 0 0.2 0.2 {}
T {static load only} 2280 1667 0 0 0.2 0.2 {}
T {1 fin: bit inverter} 2280 1772 0 0 0.2 0.2 {}
T {4 fins: drives the force} 280 1652 0 0 0.2 0.2 {}
T {gates of the ring cells} 280 1667 0 0 0.2 0.2 {}
T {4 fins: same as NIEP} 280 1772 0 0 0.2 0.2 {}
T {wire loads, one wire_cap on every local net} -300 2000 0 0 0.2 0.2 {}
N -300 -340 0 -340 {lab=vdd}
N 0 -340 600 -340 {lab=vdd}
N 600 -340 1000 -340 {lab=vdd}
N 1000 -340 1400 -340 {lab=vdd}
N 1400 -340 1800 -340 {lab=vdd}
N 1800 -340 2200 -340 {lab=vdd}
N -300 270 200 270 {lab=vss}
N 0 -230 0 -340 {lab=vdd}
N 200 30 200 270 {lab=vss}
N 600 -240 600 -270 {lab=vdd}
N 600 -270 600 -340 {lab=vdd}
N 560 -240 560 -150 {lab=vbp}
N 560 -150 600 -150 {lab=vbp}
N 600 -210 600 -150 {lab=vbp}
N 600 -150 600 -50 {lab=vbp}
N 0 -170 0 -50 {lab=vbp}
N 0 -50 200 -50 {lab=vbp}
N 200 -50 600 -50 {lab=vbp}
N 600 -50 1000 -50 {lab=vbp}
N 1000 -50 1400 -50 {lab=vbp}
N 1400 -50 1800 -50 {lab=vbp}
N 1800 -50 2200 -50 {lab=vbp}
N 200 -30 200 -50 {lab=vbp}
N 1000 -240 1000 -270 {lab=vdd}
N 1000 -270 1000 -340 {lab=vdd}
N 960 -240 940 -240 {lab=vbp}
N 1000 -210 1000 -180 {lab=rb0}
N 1000 -180 1000 -150 {lab=rb0}
N 1000 -90 1000 -50 {lab=vbp}
N 960 -120 900 -120 {lab=band0}
N 1400 -240 1400 -270 {lab=vdd}
N 1400 -270 1400 -340 {lab=vdd}
N 1360 -240 1340 -240 {lab=vbp}
N 1400 -210 1400 -180 {lab=rb1}
N 1400 -180 1400 -150 {lab=rb1}
N 1400 -90 1400 -50 {lab=vbp}
N 1360 -120 1300 -120 {lab=band1}
N 1800 -240 1800 -270 {lab=vdd}
N 1800 -270 1800 -340 {lab=vdd}
N 1760 -240 1740 -240 {lab=vbp}
N 1800 -210 1800 -180 {lab=rb2}
N 1800 -180 1800 -150 {lab=rb2}
N 1800 -90 1800 -50 {lab=vbp}
N 1760 -120 1700 -120 {lab=band2}
N 2200 -240 2200 -270 {lab=vdd}
N 2200 -270 2200 -340 {lab=vdd}
N 2160 -240 2140 -240 {lab=vbp}
N 2200 -210 2200 -180 {lab=rb3}
N 2200 -180 2200 -150 {lab=rb3}
N 2200 -90 2200 -50 {lab=vbp}
N 2160 -120 2100 -120 {lab=band3}
N -300 460 2200 460 {lab=vdd}
N -300 1070 2200 1070 {lab=vss}
N 200 560 200 530 {lab=vdd}
N 200 530 200 460 {lab=vdd}
N 160 560 140 560 {lab=vbp}
N -160 750 0 750 {lab=vring}
N 0 750 200 750 {lab=vring}
N 200 750 600 750 {lab=vring}
N 600 750 1000 750 {lab=vring}
N 1000 750 1400 750 {lab=vring}
N 1400 750 1800 750 {lab=vring}
N 1800 750 2200 750 {lab=vring}
N 200 590 200 750 {lab=vring}
N 0 810 0 1070 {lab=vss}
N 600 560 600 530 {lab=vdd}
N 600 530 600 460 {lab=vdd}
N 560 560 540 560 {lab=vbp}
N 600 590 600 620 {lab=rf0}
N 600 620 600 650 {lab=rf0}
N 600 710 600 750 {lab=vring}
N 560 680 540 680 {lab=fineb0}
N 600 860 600 830 {lab=vdd}
N 600 830 600 810 {lab=vdd}
N 600 980 600 1010 {lab=vss}
N 600 1010 600 1070 {lab=vss}
N 560 860 560 920 {lab=fine0}
N 560 920 560 980 {lab=fine0}
N 560 920 500 920 {lab=fine0}
N 600 890 600 920 {lab=fineb0}
N 600 920 600 950 {lab=fineb0}
N 600 920 640 920 {lab=fineb0}
N 1000 560 1000 530 {lab=vdd}
N 1000 530 1000 460 {lab=vdd}
N 960 560 940 560 {lab=vbp}
N 1000 590 1000 620 {lab=rf1}
N 1000 620 1000 650 {lab=rf1}
N 1000 710 1000 750 {lab=vring}
N 960 680 940 680 {lab=fineb1}
N 1000 860 1000 830 {lab=vdd}
N 1000 830 1000 810 {lab=vdd}
N 1000 980 1000 1010 {lab=vss}
N 1000 1010 1000 1070 {lab=vss}
N 960 860 960 920 {lab=fine1}
N 960 920 960 980 {lab=fine1}
N 960 920 900 920 {lab=fine1}
N 1000 890 1000 920 {lab=fineb1}
N 1000 920 1000 950 {lab=fineb1}
N 1000 920 1040 920 {lab=fineb1}
N 1400 560 1400 530 {lab=vdd}
N 1400 530 1400 460 {lab=vdd}
N 1360 560 1340 560 {lab=vbp}
N 1400 590 1400 620 {lab=rf2}
N 1400 620 1400 650 {lab=rf2}
N 1400 710 1400 750 {lab=vring}
N 1360 680 1340 680 {lab=fineb2}
N 1400 860 1400 830 {lab=vdd}
N 1400 830 1400 810 {lab=vdd}
N 1400 980 1400 1010 {lab=vss}
N 1400 1010 1400 1070 {lab=vss}
N 1360 860 1360 920 {lab=fine2}
N 1360 920 1360 980 {lab=fine2}
N 1360 920 1300 920 {lab=fine2}
N 1400 890 1400 920 {lab=fineb2}
N 1400 920 1400 950 {lab=fineb2}
N 1400 920 1440 920 {lab=fineb2}
N 1800 560 1800 530 {lab=vdd}
N 1800 530 1800 460 {lab=vdd}
N 1760 560 1740 560 {lab=vbp}
N 1800 590 1800 620 {lab=rf3}
N 1800 620 1800 650 {lab=rf3}
N 1800 710 1800 750 {lab=vring}
N 1760 680 1740 680 {lab=fineb3}
N 1800 860 1800 830 {lab=vdd}
N 1800 830 1800 810 {lab=vdd}
N 1800 980 1800 1010 {lab=vss}
N 1800 1010 1800 1070 {lab=vss}
N 1760 860 1760 920 {lab=fine3}
N 1760 920 1760 980 {lab=fine3}
N 1760 920 1700 920 {lab=fine3}
N 1800 890 1800 920 {lab=fineb3}
N 1800 920 1800 950 {lab=fineb3}
N 1800 920 1840 920 {lab=fineb3}
N 2200 560 2200 530 {lab=vdd}
N 2200 530 2200 460 {lab=vdd}
N 2160 560 2140 560 {lab=vbp}
N 2200 590 2200 620 {lab=rf4}
N 2200 620 2200 650 {lab=rf4}
N 2200 710 2200 750 {lab=vring}
N 2160 680 2140 680 {lab=fineb4}
N 2200 860 2200 830 {lab=vdd}
N 2200 830 2200 810 {lab=vdd}
N 2200 980 2200 1010 {lab=vss}
N 2200 1010 2200 1070 {lab=vss}
N 2160 860 2160 920 {lab=fine4}
N 2160 920 2160 980 {lab=fine4}
N 2160 920 2100 920 {lab=fine4}
N 2200 890 2200 920 {lab=fineb4}
N 2200 920 2200 950 {lab=fineb4}
N 2200 920 2240 920 {lab=fineb4}
N -300 1260 2200 1260 {lab=vdd}
N -300 1870 2200 1870 {lab=vss}
N 400 1550 600 1550 {lab=vring}
N 600 1550 1000 1550 {lab=vring}
N 1000 1550 1400 1550 {lab=vring}
N 1400 1550 1800 1550 {lab=vring}
N 1800 1550 2200 1550 {lab=vring}
N 600 1360 600 1330 {lab=vdd}
N 600 1330 600 1260 {lab=vdd}
N 560 1360 540 1360 {lab=vbp}
N 600 1390 600 1420 {lab=rf5}
N 600 1420 600 1450 {lab=rf5}
N 600 1510 600 1550 {lab=vring}
N 560 1480 540 1480 {lab=fineb5}
N 600 1660 600 1630 {lab=vdd}
N 600 1630 600 1610 {lab=vdd}
N 600 1780 600 1810 {lab=vss}
N 600 1810 600 1870 {lab=vss}
N 560 1660 560 1720 {lab=fine5}
N 560 1720 560 1780 {lab=fine5}
N 560 1720 500 1720 {lab=fine5}
N 600 1690 600 1720 {lab=fineb5}
N 600 1720 600 1750 {lab=fineb5}
N 600 1720 640 1720 {lab=fineb5}
N 1000 1360 1000 1330 {lab=vdd}
N 1000 1330 1000 1260 {lab=vdd}
N 960 1360 940 1360 {lab=vbp}
N 1000 1390 1000 1420 {lab=rf6}
N 1000 1420 1000 1450 {lab=rf6}
N 1000 1510 1000 1550 {lab=vring}
N 960 1480 940 1480 {lab=fineb6}
N 1000 1660 1000 1630 {lab=vdd}
N 1000 1630 1000 1610 {lab=vdd}
N 1000 1780 1000 1810 {lab=vss}
N 1000 1810 1000 1870 {lab=vss}
N 960 1660 960 1720 {lab=fine6}
N 960 1720 960 1780 {lab=fine6}
N 960 1720 900 1720 {lab=fine6}
N 1000 1690 1000 1720 {lab=fineb6}
N 1000 1720 1000 1750 {lab=fineb6}
N 1000 1720 1040 1720 {lab=fineb6}
N 1400 1360 1400 1330 {lab=vdd}
N 1400 1330 1400 1260 {lab=vdd}
N 1360 1360 1340 1360 {lab=vbp}
N 1400 1390 1400 1420 {lab=rf7}
N 1400 1420 1400 1450 {lab=rf7}
N 1400 1510 1400 1550 {lab=vring}
N 1360 1480 1340 1480 {lab=fineb7}
N 1400 1660 1400 1630 {lab=vdd}
N 1400 1630 1400 1610 {lab=vdd}
N 1400 1780 1400 1810 {lab=vss}
N 1400 1810 1400 1870 {lab=vss}
N 1360 1660 1360 1720 {lab=fine7}
N 1360 1720 1360 1780 {lab=fine7}
N 1360 1720 1300 1720 {lab=fine7}
N 1400 1690 1400 1720 {lab=fineb7}
N 1400 1720 1400 1750 {lab=fineb7}
N 1400 1720 1440 1720 {lab=fineb7}
N 1800 1360 1800 1330 {lab=vdd}
N 1800 1330 1800 1260 {lab=vdd}
N 1760 1360 1740 1360 {lab=vbp}
N 1800 1390 1800 1420 {lab=rf8}
N 1800 1420 1800 1450 {lab=rf8}
N 1800 1510 1800 1550 {lab=vring}
N 1760 1480 1740 1480 {lab=fineb8}
N 1800 1660 1800 1630 {lab=vdd}
N 1800 1630 1800 1610 {lab=vdd}
N 1800 1780 1800 1810 {lab=vss}
N 1800 1810 1800 1870 {lab=vss}
N 1760 1660 1760 1720 {lab=fine8}
N 1760 1720 1760 1780 {lab=fine8}
N 1760 1720 1700 1720 {lab=fine8}
N 1800 1690 1800 1720 {lab=fineb8}
N 1800 1720 1800 1750 {lab=fineb8}
N 1800 1720 1840 1720 {lab=fineb8}
N 2200 1360 2200 1330 {lab=vdd}
N 2200 1330 2200 1260 {lab=vdd}
N 2160 1360 2140 1360 {lab=vbp}
N 2200 1390 2200 1420 {lab=rf9}
N 2200 1420 2200 1450 {lab=rf9}
N 2200 1510 2200 1550 {lab=vring}
N 2160 1480 2140 1480 {lab=fineb9}
N 2200 1660 2200 1630 {lab=vdd}
N 2200 1630 2200 1610 {lab=vdd}
N 2200 1780 2200 1810 {lab=vss}
N 2200 1810 2200 1870 {lab=vss}
N 2160 1660 2160 1720 {lab=fine9}
N 2160 1720 2160 1780 {lab=fine9}
N 2160 1720 2100 1720 {lab=fine9}
N 2200 1690 2200 1720 {lab=fineb9}
N 2200 1720 2200 1750 {lab=fineb9}
N 2200 1720 2240 1720 {lab=fineb9}
N 200 1660 200 1630 {lab=vdd}
N 200 1630 200 1610 {lab=vdd}
N 200 1780 200 1810 {lab=vss}
N 200 1810 200 1870 {lab=vss}
N 160 1660 160 1720 {lab=en}
N 160 1720 160 1780 {lab=en}
N 160 1720 100 1720 {lab=en}
N 200 1690 200 1720 {lab=enb}
N 200 1720 200 1750 {lab=enb}
N 200 1720 300 1720 {lab=enb}
N -200 2120 -90 2120 {lab=vss}
N -90 2120 20 2120 {lab=vss}
N 20 2120 130 2120 {lab=vss}
N 130 2120 240 2120 {lab=vss}
N 240 2120 350 2120 {lab=vss}
N 350 2120 460 2120 {lab=vss}
N 460 2120 570 2120 {lab=vss}
N 570 2120 680 2120 {lab=vss}
N 680 2120 790 2120 {lab=vss}
N 790 2120 900 2120 {lab=vss}
N 900 2120 1010 2120 {lab=vss}
N 1010 2120 1120 2120 {lab=vss}
N -200 2120 -240 2120 {lab=vss}
N -200 2260 -90 2260 {lab=vss}
N -90 2260 20 2260 {lab=vss}
N 20 2260 130 2260 {lab=vss}
N 130 2260 240 2260 {lab=vss}
N 240 2260 350 2260 {lab=vss}
N 350 2260 460 2260 {lab=vss}
N 460 2260 570 2260 {lab=vss}
N 570 2260 680 2260 {lab=vss}
N 680 2260 790 2260 {lab=vss}
N 790 2260 900 2260 {lab=vss}
N 900 2260 1010 2260 {lab=vss}
N -200 2260 -240 2260 {lab=vss}
C {devices/ipin.sym} 2100 -120 0 0 {name=p1 lab=band3}
C {devices/ipin.sym} 1700 -120 0 0 {name=p2 lab=band2}
C {devices/ipin.sym} 1300 -120 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} 900 -120 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} 2100 1720 0 0 {name=p5 lab=fine9}
C {devices/ipin.sym} 1700 1720 0 0 {name=p6 lab=fine8}
C {devices/ipin.sym} 1300 1720 0 0 {name=p7 lab=fine7}
C {devices/ipin.sym} 900 1720 0 0 {name=p8 lab=fine6}
C {devices/ipin.sym} 500 1720 0 0 {name=p9 lab=fine5}
C {devices/ipin.sym} 2100 920 0 0 {name=p10 lab=fine4}
C {devices/ipin.sym} 1700 920 0 0 {name=p11 lab=fine3}
C {devices/ipin.sym} 1300 920 0 0 {name=p12 lab=fine2}
C {devices/ipin.sym} 900 920 0 0 {name=p13 lab=fine1}
C {devices/ipin.sym} 500 920 0 0 {name=p14 lab=fine0}
C {devices/ipin.sym} 100 1720 0 0 {name=p15 lab=en}
C {devices/opin.sym} -160 750 0 1 {name=p16 lab=vring}
C {devices/opin.sym} 300 1720 0 0 {name=p17 lab=enb}
C {devices/iopin.sym} -300 -340 0 1 {name=p18 lab=vdd}
C {devices/iopin.sym} -300 270 0 1 {name=p19 lab=vss}
C {devices/capa.sym} 0 -200 2 0 {name=CBP m=1 value=\{200f*cap_scale\} footprint=1206 device="ceramic capacitor"}
C {devices/res.sym} 200 0 0 0 {name=RREF value=\{125k*res_scale\} footprint=1206 device=resistor m=1}
C {pfet.sym} 580 -240 2 1 {name=NREF0 model=pmos_rvt l=20n nfin=1 m=80}
C {pfet.sym} 980 -240 2 1 {name=NREFB0 model=pmos_rvt l=20n nfin=1 m=20}
C {pfet.sym} 980 -120 2 1 {name=NSWB0 model=pmos_rvt l=20n nfin=1 m=20}
C {pfet.sym} 1380 -240 2 1 {name=NREFB1 model=pmos_rvt l=20n nfin=1 m=40}
C {pfet.sym} 1380 -120 2 1 {name=NSWB1 model=pmos_rvt l=20n nfin=1 m=40}
C {pfet.sym} 1780 -240 2 1 {name=NREFB2 model=pmos_rvt l=20n nfin=1 m=80}
C {pfet.sym} 1780 -120 2 1 {name=NSWB2 model=pmos_rvt l=20n nfin=1 m=80}
C {pfet.sym} 2180 -240 2 1 {name=NREFB3 model=pmos_rvt l=20n nfin=1 m=160}
C {pfet.sym} 2180 -120 2 1 {name=NSWB3 model=pmos_rvt l=20n nfin=1 m=160}
C {devices/capa.sym} 0 780 0 0 {name=CVR m=1 value=\{100f*cap_scale\} footprint=1206 device="ceramic capacitor"}
C {pfet.sym} 180 560 2 1 {name=NMAIN model=pmos_rvt l=20n nfin=1 m=3100}
C {pfet.sym} 580 560 2 1 {name=NFINE0 model=pmos_rvt l=20n nfin=1 m=1}
C {pfet.sym} 580 680 2 1 {name=NSWF0 model=pmos_rvt l=20n nfin=1 m=1}
C {pfet.sym} 580 860 2 1 {name=NIFP0 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 580 980 0 0 {name=NIFN0 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 980 560 2 1 {name=NFINE1 model=pmos_rvt l=20n nfin=1 m=2}
C {pfet.sym} 980 680 2 1 {name=NSWF1 model=pmos_rvt l=20n nfin=1 m=2}
C {pfet.sym} 980 860 2 1 {name=NIFP1 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 980 980 0 0 {name=NIFN1 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 1380 560 2 1 {name=NFINE2 model=pmos_rvt l=20n nfin=1 m=4}
C {pfet.sym} 1380 680 2 1 {name=NSWF2 model=pmos_rvt l=20n nfin=1 m=4}
C {pfet.sym} 1380 860 2 1 {name=NIFP2 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 1380 980 0 0 {name=NIFN2 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 1780 560 2 1 {name=NFINE3 model=pmos_rvt l=20n nfin=1 m=8}
C {pfet.sym} 1780 680 2 1 {name=NSWF3 model=pmos_rvt l=20n nfin=1 m=8}
C {pfet.sym} 1780 860 2 1 {name=NIFP3 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 1780 980 0 0 {name=NIFN3 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 2180 560 2 1 {name=NFINE4 model=pmos_rvt l=20n nfin=1 m=16}
C {pfet.sym} 2180 680 2 1 {name=NSWF4 model=pmos_rvt l=20n nfin=1 m=16}
C {pfet.sym} 2180 860 2 1 {name=NIFP4 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 2180 980 0 0 {name=NIFN4 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 580 1360 2 1 {name=NFINE5 model=pmos_rvt l=20n nfin=1 m=32}
C {pfet.sym} 580 1480 2 1 {name=NSWF5 model=pmos_rvt l=20n nfin=1 m=32}
C {pfet.sym} 580 1660 2 1 {name=NIFP5 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 580 1780 0 0 {name=NIFN5 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 980 1360 2 1 {name=NFINE6 model=pmos_rvt l=20n nfin=1 m=64}
C {pfet.sym} 980 1480 2 1 {name=NSWF6 model=pmos_rvt l=20n nfin=1 m=64}
C {pfet.sym} 980 1660 2 1 {name=NIFP6 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 980 1780 0 0 {name=NIFN6 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 1380 1360 2 1 {name=NFINE7 model=pmos_rvt l=20n nfin=1 m=128}
C {pfet.sym} 1380 1480 2 1 {name=NSWF7 model=pmos_rvt l=20n nfin=1 m=128}
C {pfet.sym} 1380 1660 2 1 {name=NIFP7 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 1380 1780 0 0 {name=NIFN7 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 1780 1360 2 1 {name=NFINE8 model=pmos_rvt l=20n nfin=1 m=256}
C {pfet.sym} 1780 1480 2 1 {name=NSWF8 model=pmos_rvt l=20n nfin=1 m=256}
C {pfet.sym} 1780 1660 2 1 {name=NIFP8 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 1780 1780 0 0 {name=NIFN8 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 2180 1360 2 1 {name=NFINE9 model=pmos_rvt l=20n nfin=1 m=512}
C {pfet.sym} 2180 1480 2 1 {name=NSWF9 model=pmos_rvt l=20n nfin=1 m=512}
C {pfet.sym} 2180 1660 2 1 {name=NIFP9 model=pmos_lvt l=20n nfin=1 m=1}
C {nfet.sym} 2180 1780 0 0 {name=NIFN9 model=nmos_lvt l=20n nfin=1 m=1}
C {pfet.sym} 180 1660 2 1 {name=NIEP model=pmos_lvt l=20n nfin=4 m=1}
C {nfet.sym} 180 1780 0 0 {name=NIEN model=nmos_lvt l=20n nfin=4 m=1}
C {devices/capa.sym} -200 2090 0 0 {name=CW0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -90 2090 0 0 {name=CWB0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 20 2090 0 0 {name=CWB1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 130 2090 0 0 {name=CWB2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 240 2090 0 0 {name=CWB3 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 350 2090 0 0 {name=CWF0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 460 2090 0 0 {name=CWF1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 570 2090 0 0 {name=CWF2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 680 2090 0 0 {name=CWF3 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 790 2090 0 0 {name=CWF4 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 900 2090 0 0 {name=CWF5 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1010 2090 0 0 {name=CWF6 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1120 2090 0 0 {name=CWF7 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -200 2230 0 0 {name=CWF8 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} -90 2230 0 0 {name=CWF9 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 20 2230 0 0 {name=CWFB0 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 130 2230 0 0 {name=CWFB1 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 240 2230 0 0 {name=CWFB2 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 350 2230 0 0 {name=CWFB3 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 460 2230 0 0 {name=CWFB4 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 570 2230 0 0 {name=CWFB5 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 680 2230 0 0 {name=CWFB6 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 790 2230 0 0 {name=CWFB7 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 900 2230 0 0 {name=CWFB8 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/capa.sym} 1010 2230 0 0 {name=CWFB9 m=1 value=\{wire_cap\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_wire.sym} 600 -50 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1000 -180 0 1 {name=l3 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 1000 -120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -240 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1400 -180 0 1 {name=l6 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 -240 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1800 -180 0 1 {name=l9 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 -240 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 2200 -180 0 1 {name=l12 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 2200 -120 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 460 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 1070 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 560 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 560 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 600 620 0 1 {name=l18 sig_type=std_logic lab=rf0}
C {devices/lab_pin.sym} 600 680 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 680 0 0 {name=l20 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 600 810 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 920 0 1 {name=l22 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 940 560 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1000 620 0 1 {name=l24 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 1000 680 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 680 0 0 {name=l26 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 1000 810 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 920 0 1 {name=l28 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 1340 560 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1400 620 0 1 {name=l30 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 1400 680 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l32 sig_type=std_logic lab=fineb2}
C {devices/lab_pin.sym} 1400 810 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 920 0 1 {name=l34 sig_type=std_logic lab=fineb2}
C {devices/lab_pin.sym} 1740 560 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1800 620 0 1 {name=l36 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 1800 680 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 680 0 0 {name=l38 sig_type=std_logic lab=fineb3}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 920 0 1 {name=l40 sig_type=std_logic lab=fineb3}
C {devices/lab_pin.sym} 2140 560 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 2200 620 0 1 {name=l42 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 2200 680 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 680 0 0 {name=l44 sig_type=std_logic lab=fineb4}
C {devices/lab_pin.sym} 2200 810 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 920 0 1 {name=l46 sig_type=std_logic lab=fineb4}
C {devices/lab_pin.sym} -300 1260 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 1870 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1550 0 0 {name=l49 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 540 1360 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 600 1420 0 1 {name=l51 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 600 1480 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1480 0 0 {name=l53 sig_type=std_logic lab=fineb5}
C {devices/lab_pin.sym} 600 1610 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 1720 0 1 {name=l55 sig_type=std_logic lab=fineb5}
C {devices/lab_pin.sym} 940 1360 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1000 1420 0 1 {name=l57 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1000 1480 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1480 0 0 {name=l59 sig_type=std_logic lab=fineb6}
C {devices/lab_pin.sym} 1000 1610 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1720 0 1 {name=l61 sig_type=std_logic lab=fineb6}
C {devices/lab_pin.sym} 1340 1360 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1400 1420 0 1 {name=l63 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} 1400 1480 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 1480 0 0 {name=l65 sig_type=std_logic lab=fineb7}
C {devices/lab_pin.sym} 1400 1610 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 1720 0 1 {name=l67 sig_type=std_logic lab=fineb7}
C {devices/lab_pin.sym} 1740 1360 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1800 1420 0 1 {name=l69 sig_type=std_logic lab=rf8}
C {devices/lab_pin.sym} 1800 1480 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 1480 0 0 {name=l71 sig_type=std_logic lab=fineb8}
C {devices/lab_pin.sym} 1800 1610 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 1720 0 1 {name=l73 sig_type=std_logic lab=fineb8}
C {devices/lab_pin.sym} 2140 1360 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 2200 1420 0 1 {name=l75 sig_type=std_logic lab=rf9}
C {devices/lab_pin.sym} 2200 1480 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2140 1480 0 0 {name=l77 sig_type=std_logic lab=fineb9}
C {devices/lab_pin.sym} 2200 1610 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2240 1720 0 1 {name=l79 sig_type=std_logic lab=fineb9}
C {devices/lab_pin.sym} 200 1610 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 2060 0 0 {name=l81 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -90 2060 0 0 {name=l82 sig_type=std_logic lab=rb0}
C {devices/lab_pin.sym} 20 2060 0 0 {name=l83 sig_type=std_logic lab=rb1}
C {devices/lab_pin.sym} 130 2060 0 0 {name=l84 sig_type=std_logic lab=rb2}
C {devices/lab_pin.sym} 240 2060 0 0 {name=l85 sig_type=std_logic lab=rb3}
C {devices/lab_pin.sym} 350 2060 0 0 {name=l86 sig_type=std_logic lab=rf0}
C {devices/lab_pin.sym} 460 2060 0 0 {name=l87 sig_type=std_logic lab=rf1}
C {devices/lab_pin.sym} 570 2060 0 0 {name=l88 sig_type=std_logic lab=rf2}
C {devices/lab_pin.sym} 680 2060 0 0 {name=l89 sig_type=std_logic lab=rf3}
C {devices/lab_pin.sym} 790 2060 0 0 {name=l90 sig_type=std_logic lab=rf4}
C {devices/lab_pin.sym} 900 2060 0 0 {name=l91 sig_type=std_logic lab=rf5}
C {devices/lab_pin.sym} 1010 2060 0 0 {name=l92 sig_type=std_logic lab=rf6}
C {devices/lab_pin.sym} 1120 2060 0 0 {name=l93 sig_type=std_logic lab=rf7}
C {devices/lab_pin.sym} -240 2120 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 2200 0 0 {name=l95 sig_type=std_logic lab=rf8}
C {devices/lab_pin.sym} -90 2200 0 0 {name=l96 sig_type=std_logic lab=rf9}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l97 sig_type=std_logic lab=fineb0}
C {devices/lab_pin.sym} 130 2200 0 0 {name=l98 sig_type=std_logic lab=fineb1}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l99 sig_type=std_logic lab=fineb2}
C {devices/lab_pin.sym} 350 2200 0 0 {name=l100 sig_type=std_logic lab=fineb3}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l101 sig_type=std_logic lab=fineb4}
C {devices/lab_pin.sym} 570 2200 0 0 {name=l102 sig_type=std_logic lab=fineb5}
C {devices/lab_pin.sym} 680 2200 0 0 {name=l103 sig_type=std_logic lab=fineb6}
C {devices/lab_pin.sym} 790 2200 0 0 {name=l104 sig_type=std_logic lab=fineb7}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l105 sig_type=std_logic lab=fineb8}
C {devices/lab_pin.sym} 1010 2200 0 0 {name=l106 sig_type=std_logic lab=fineb9}
C {devices/lab_pin.sym} -240 2260 0 0 {name=l107 sig_type=std_logic lab=vss}
