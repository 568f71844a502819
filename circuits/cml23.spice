* cml23: CML 2/3 cell, the first cell of the divider chain, clocked directly by the VCO tank.
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
* Logic: the classic 2/3 prescaler, two flip-flops on the rising edge of clk = clkp - clkn:
*   F (out):      F' = NOT F AND NOT (mp AND D)      mp = modin AND p
*   D (modout):   D' = F                             (F one input period late)
* With mp = 0, F toggles (divide by 2). With mp = 1, the first rising edge that finds F = 0
* and D = 1 (F has just fallen) keeps F low for one more input period: divide by 3 once. At
* the next edge D = 0 (F was low), so F rises again however long mp stays high.
* modin is the next cell's modout: it rises one flip-flop delay of tspc23 after that cell's
* clock (F through cml2cmos) rises, and stays high for one period of F. The edge that reads it
* comes two input periods after F rises, so the whole loop F -> cml2cmos -> tspc23 modout ->
* mp may take up to 2 input periods less the latch set-up (about 650 ps at 2.8 GHz). On the
* drawn cell's extraction at ss, 2.74 GHz (730 ps for two input periods), from the clock edge
* through mpb: modin's rise 619-628 ps (clock to F 98-103 ps, F to c1 271-275, c1 to modin 171,
* modin to mpb 78-80), modin's fall 616-659 ps (c1 to modin 180-184, modin to mpb 65); a scratch
* copy of the cml23 bench's chain run. modin's fall, one period of F later, must also be through
* (mpb back high) before the edge two input periods after F's next rise, or a second swallow
* follows: with the cml2cmos_hi and tspc23 before these, it took 688-729 ps and did (failure note
* "div: cml2cmos_hi's extra inverter made cml23's modin loop too slow on the extraction").
* (A first cut read modin at the falling edge 1.5 input periods after F rose; the loop took
* longer than that at tt and moved p0 a period late: docs/failures/div-cml23-modin-race.md.)
* outp/outn = F in CML levels (vdd to vdd - 0.42 V at tt) into cml2cmos_hi. modout = D's true rail in CML
* levels, not CMOS: as the first cell it hands no mod signal on, and mmd leaves it open.
* Clock: clkp/clkn come from the tank (common mode = the VCO pair's Vgs, 0.65-0.78 V) through
* 450 fF each onto gates biased at vb, so any tank common mode works. Designed for the tank's swing
* budget (R-16: 0.25 V a side or more at every corner) and to work at 0.67 of it, 0.1675 V a side.
* Wire loads (CW...): each net's wiring in the drawing's extraction (drawing 88953fa on branch
* wip-draw for the nets other than the clock nets and F; for those, the same script drawn at
* these sizes, less the capacitance across the coupling MIM's plates, which is in parallel with
* it), or the wiring budget (R-17: 15 fF a clock net, 10 fF on F) where that is larger. (A
* first cut took the tank DC-coupled and did not toggle at 0.71 V: failure note "cml23: clock
* taken DC-coupled from the tank did not toggle at the real common mode". The cut before this one,
* 8 um clock pairs and 3 um hold pairs, lost the swallow below about 0.2 V a side: failure note
* "cml23: the latches did not hold at 0.67 of the tank's swing budget".)
* Bias: ib is a 20 uA sink (from the bias block): diode PMOS here, mirrored 1:1 into an NMOS
* diode, then 13:1 into three latch tails and 18:1 into F's slave, which drives the most:
* 3 x 260 + 360 uA = 1.14 mA, 1.20 mA with the mirror and the clock bias.
.subckt cml23 vdd vss ib clkp clkn p modin outp outn modout

* ---- bias ----
* ib diode: 2/1 um keeps Vsg near 0.75 V at 20 uA, long for matching to the mirror
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 copy of ib into the NMOS reference diode
XMPM nbd ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS reference diode: one 2/0.5 unit at 20 uA, the same unit as the tails
XMNB nbd nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load
CWnb nbd vss 44f

* ---- clock: AC-coupled from the tank, gates biased at vb ----
* The tank's common mode is the VCO pair's Vgs (0.65-0.78 V, VCO bench), too low for a clock
* pair over a tail; the clock is a steady sine, so coupling it costs nothing in timing.
* 450 fF MIM (15 x 15 um) a side, top plate on the gate side (as drawn; the bottom plate's larger
* parasitic then hangs on the tank, which the 15 fF on clkp/clkn below stands for): behind it
* about 58 fF of clock gates (four pairs' halves), 15 fF of wire and the bias resistor, so 0.81
* of the tank's swing reaches the gates (0.268 V differential peak at 0.1675 V a side, ss); the
* tank sees about 70 fF a side
XCCp ckp clkp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1
XCCn ckn clkn sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 $ n side, matched to XCCp
* wire load (the coupling capacitors' bottom plates and the tank's wire into the cell)
CWclkp clkp vss 15f
* wire load
CWclkn clkn vss 15f
* 20 k to vb (0.35 um res_high_po, 19.1 um): high-pass corner near 15 MHz, far below 2.1 GHz
XRCp ckp vb vss sky130_fd_pr__res_high_po_0p35 l=19.1
XRCn ckn vb vss sky130_fd_pr__res_high_po_0p35 l=19.1 $ n side, matched to XRCp
* vb = Vgs of a replica of half a clock pair's current density + 20 uA x 20 k: the clock pairs'
* common source (the tail node) then sits near 0.4 V at the clock crossings at every corner
* 1:1 copy of ib
XMPV vb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 k (0.35 um res_high_po, 19.1 um): the 0.4 V of tail headroom
XRV vb vg vss sky130_fd_pr__res_high_po_0p35 l=19.1
* replica: 3.08 um at 20 uA, the density of a 20 um clock device at 130 uA (25 um at 180 uA:
* within 10 %)
XMNV vg vg vss vss sky130_fd_pr__nfet_01v8 w=3.08 l=0.15 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
* vb decoupling: 130 fF MIM (8 x 8 um) holds vb against the two clock sides' kick
XCV vb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1
* wire load (the drawing's extraction of these sizes, less the capacitance across the MIM's plates)
CWckp ckp vss 22f
* wire load
CWckn ckn vss 22f

* ---- latch LF1: master of F, transparent while clk is low, G = NOT F AND NOT (mp AND D) ----
* tail: 13 units of 2/0.5 = 260 uA, Vdsat near 0.23 V against the 0.38-0.42 V that vb leaves it
XMT1 t1 nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock pair: 20 um at 130 uA a side sits in moderate inversion (Vgs - Vth 0.04 V, Vdsat 0.10 V at
* ss, 125 C), so it steers the tail almost wholly from about 0.15 V of differential clock, and
* the 0.268 V peak at 0.67 of the swing budget keeps the hold half's share high through most of
* the hold phase (8 um, Vdsat 0.14 V, left the sample half on enough to lose the swallow)
XMC1S s1 ckn t1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC1H h1 ckp t1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ hold half of the clock pair, same as the sample half
* G = 1 side: F = 0 (top, 6 um: it is in series) and, below it, mp = 0 (modin = 0 or p = 0: CMOS
* switches on mpb = NOT modin and on pb = NOT p, 4 um each: a full CMOS level needs less width)
* or D = 0 (3 um: when D = 1 its gate is only one CML swing low, and it must lose clearly to the
* G = 0 series path below at ss's small swing)
XMA1 g1n outn a1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA2 a1 mpb s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mpb switch, see the comment above
XMA2P a1 pb s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb switch, as mpb's: NOT modin OR NOT p = NOT mp
XMA3 a1 dn s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ D's complement, 3 um, see above
* G = 0 side: F = 1 alone (3 um, lvt for headroom under 1.71 V) ...
XMB1 g1p outp s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ... or D = 1 with modin and p both high: modin and p are full CMOS levels used as switches,
* 8 um: they drop about 40 mV, so the three in series (D's device 8 um) beat the G = 1 side at
* ss with a 0.3 V CML swing; modin's gate load (about 12 fF) is inside the loop of the header
XMB2 g1p modout b1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 b1 modin b2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ modin switch 8 um, see above
XMB4 b2 p s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ p switch 8 um, see above
* hold: cross-coupled pair, 6 um: the state must survive a hold phase in which the small clock
* leaves part of the tail in the sample half, through the swallow's edge (F has fallen, D not yet
* risen, and the G = 1 side is briefly on). 6 um (gm / Id near 13 / V) and the 0.4 V swing give a
* loop gain near 2.6 with the whole tail; 3 um (gain near 1.5) lost the swallow at 0.2 V a side
XMH1a g1p g1n h1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMH1b g1n g1p h1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ other half of the hold pair
* loads 1.54 k at tt (1.41 um res_high_po, 5.5 um long; 1.83 k at ss, 1.30 k at ff): 0.40 V swing
* at 260 uA (0.48 V at ss: the data pairs' sources stay 0.3 V above the clock pairs' drains), for
* the hold pair's gain above; RC near 70 ps
XRL1p vdd g1p vss sky130_fd_pr__res_high_po_1p41 l=5.5
XRL1n vdd g1n vss sky130_fd_pr__res_high_po_1p41 l=5.5 $ n-side load, matched to XRL1p
* wire load
CW1p g1p vss 19f
* wire load
CW1n g1n vss 19f

* ---- latch LF2: slave of F, transparent while clk is high, D = G ----
* F drives the most: both masters, cml2cmos and the wire to it (about 70 fF a side), so this latch
* runs at 360 uA (18 units) into 1.18 k at tt (1.41 um res_high_po, 3.9 um; 1.39 k at ss): 0.42 V
* swing (0.50 V at ss), as the 260 uA latches', RC near 80 ps
XMT2 t2 nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock pair 25 um: the same density as the 20 um pairs of the 260 uA latches
XMC2S s2 ckp t2 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMC2H h2 ckn t2 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ hold half, same as the sample half
* data pair: 4 um, steers fully with the 0.4 V swing of LF1
XMD2a outn g1p s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2b outp g1n s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ other half of the data pair
* hold pair 8 um: the density and loop gain of LF1's 6 um at 360 uA
XMH2a outp outn h2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMH2b outn outp h2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ other half of the hold pair
XRL2p vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3.9 $ 1.18 k load, see above
XRL2n vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.9 $ 1.18 k load, matched to XRL2p
* wire load (F runs to both masters in the cell; the wire to cml2cmos is in mmd)
CW2p outp vss 16f
* wire load
CW2n outn vss 16f

* ---- latch LD1: master of D, transparent while clk is low, D input = F ----
XMT3 t3 nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3S s3 ckn t3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um clock pair, as LF1 (260 uA)
XMC3H h3 ckp t3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ hold half, same as the sample half
* data pair: 3 um, steers fully with the 0.4 V CML swing
XMD3a g3n outp s3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMD3b g3p outn s3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other half of the data pair
XMH3a g3p g3n h3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um hold pair, as LF1
XMH3b g3n g3p h3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ other half of the hold pair
XRL3p vdd g3p vss sky130_fd_pr__res_high_po_1p41 l=5.5 $ 1.54 k load, as LF1
XRL3n vdd g3n vss sky130_fd_pr__res_high_po_1p41 l=5.5 $ 1.54 k load, as LF1
* wire load
CW3p g3p vss 17f
* wire load
CW3n g3n vss 17f

* ---- latch LD2: slave of D, transparent while clk is high ----
XMT4 t4 nbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4S s4 ckp t4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um clock pair, as LF1 (260 uA)
XMC4H h4 ckn t4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ hold half, same as the sample half
XMD4a dn g3p s4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um data pair, as LD1
XMD4b modout g3n s4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ other half of the data pair
XMH4a modout dn h4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um hold pair, as LF1
XMH4b dn modout h4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ other half of the hold pair
XRL4p vdd modout vss sky130_fd_pr__res_high_po_1p41 l=5.5 $ 1.54 k load, as LF1
XRL4n vdd dn vss sky130_fd_pr__res_high_po_1p41 l=5.5 $ 1.54 k load, as LF1
* wire load
CW4p modout vss 24f
* wire load
CW4n dn vss 24f

* ---- mpb = NOT modin (the name kept from the NAND it was) and pb = NOT p, static CMOS ----
* only the G = 1 side waits for these; the G = 0 side takes modin and p directly. mpb's two edges
* are both inside the loop of the header: in the chain at 2.74 GHz, ss, 0.67 of the swing budget,
* modin rises 1.60 input periods after the clock edge that raised F and mpb must be down before
* the read at 2.0; mpb must rise again (modin falling, 4.75 input periods after that edge) before
* the read at 5.0, or that edge swallows a second time. A NAND of modin and p here (1.5 um NMOS in
* series, 3 um PMOS) took 146 ps to fall into the drawing's 20 fF on mpb (5 fF of it to modin)
* and split the swallow over two edges; doubled (3 um in series, 6 um) it took 113 ps with modin's
* own 13 fF, still at the read (failure note "cml23: the swallow split over two edges once mpb
* carried its drawn wiring"). An inverter has no series NMOS: 3 / 6 um take 65-82 ps, mpb down at
* 1.79 input periods. p, static within a divider period, gets its own minimum inverter and switch.
XMNA1 mpb modin vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA1 mpb modin vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS of the mpb inverter, twice the NMOS
XMNP pb p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pb inverter: p changes once a divider period at most
XMPP pb p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS of the pb inverter, twice the NMOS
* wire load
CWmp mpb vss 20f
* wire load
CWpb pb vss 5f

* ---- wire loads of the clock pairs' drains, the tails and the swallow path's inner nodes ----
CWs1 s1 vss 18f
* wire load
CWh1 h1 vss 15f
* wire load
CWs2 s2 vss 17f
* wire load
CWh2 h2 vss 19f
* wire load
CWs3 s3 vss 16f
* wire load
CWh3 h3 vss 17f
* wire load
CWs4 s4 vss 15f
* wire load
CWh4 h4 vss 15f
* wire load
CWt1 t1 vss 16f
* wire load
CWt2 t2 vss 20f
* wire load
CWt3 t3 vss 15f
* wire load
CWt4 t4 vss 15f
* wire load
CWa1 a1 vss 10f
* wire load
CWb1 b1 vss 10f
* wire load
CWb2 b2 vss 10f
* wire load (modin inside the cell; its wire from the next cell is in mmd)
CWmi modin vss 13f
.ends cml23
