* Trim comparator

.subckt comparator vin vss inp inn clk dec

* Buffer the clock
xbn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum gate, light load on the slow pin
xbp1 clkb clk vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5x the nfet for a centred trip point
xbn2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the tail and four precharge gates
xbp2 clki clkb vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp rising edge into the tail gate

* Tail
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so both sides fall slowly and the latch resolves before they reach the buffer threshold

* Input pair
xinp midn inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um2, about 1.9 mV of pair Vt mismatch, and no more gate charge kicked back into inn than needed
xinn midp inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xinp

* Cross-coupled latch
xln outn outp midn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 keeps its mismatch, divided by the pair gain, well under 1 mV
xlp outp outn midp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xln
xpn outn outp vin vin sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um2, the pfet Vt spread is nearly twice the nfet one
xpp outp outn vin vin sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xpn

* Precharge
xrn outn clki vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a few ns of reset is ample at 250 kHz
xrp outp clki vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrn
xrmn midn clki vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets the pair drains, so no decision leaves memory
xrmp midp clki vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xrmn

* Buffer the latch sides
* Each side sees one inverter gate in the same state at the start of every decision. A NAND input here
* would load the two sides unequally, depending on the held state, and cost several mV of offset.
* Both sides fall together before the latch resolves. The low buffer threshold keeps the losing side from
* switching, which would set and reset the NAND latch at once and glitch dec.
xsi1n seth outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the weak pfet, puts the threshold low
xsi1p seth outn vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long for a low threshold
xri1n reseth outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsi1n
xri1p reseth outp vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsi1p
xsi2n setn seth vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum size, drives one NAND input
xsi2p setn seth vin vin sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum size, drives one NAND input
xri2n resetn reseth vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to xsi2n
xri2p resetn reseth vin vin sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ matched to xsi2p

* Hold the decision in a NAND latch
xs1n q setn s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum size, speed is not needed at 250 kHz
xs2n s1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked with xs1n
xs1p q setn vin vin sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ parallel pfets, each as strong as the nfet stack
xs2p q qb vin vin sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as xs1p
xr1n qb resetn r1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of xs1n
xr2n r1 q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of xs2n
xr1p qb resetn vin vin sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mirror of xs1p
xr2p qb q vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than xs2p, so the operating point never lands on the balanced state of the latch

* Drive the output
xon dec qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few fF of gate and wire in the logic
xop dec qb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* Hold the reference against kickback
* The tester drives inn through 1 kohm. Each decision draws about 30 fC from the pin, and 20 pF holds the
* dip to about 1.5 mV, settled within 0.2 us.
xci1 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units
xci2 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units
xci3 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units
xci4 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units
xci5 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units
xci6 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units
xci7 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units
xci8 inn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=25 $ one of eight 2.5 pF units

.ends comparator
