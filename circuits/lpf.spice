* lpf: passive third-order loop filter of lavssc (architecture: lpf row; DR-4).
* vcp from the charge pump; vctrl to the VCO's varactors. No vdd: the filter is passive only,
* so nothing but the pump (or the pump's cal-mode vdd/2 tap, DR-3) ever drives vcp.
*   zero: R1 C1 (8.5 k, 150 p) -> 125 kHz; pole: R1 C2 (3.5 p) -> 5.3 MHz;
*   pole: R3 with C3 = the varactors' load on vctrl (1.2-1.8 pF measured) -> about 27 MHz, as the plan's 6 k x 1.0 p.
* res_high_po (about 325 ohm/sq, measured 230 ohm/um at w 1.41 plus 277 ohm of ends at tt);
* cap_mim_m3_1 (2.0 fF/um2 plus 0.15 fF/um of edge at tt). R1 is drawn 1.41 um wide: the bias's
* ib_cp resistor is drawn the same way, so Icp x R1 tracks only vdd (DR-5).
.subckt lpf vss vcp vctrl
* R1 8.5 k: sets the zero with C1 and, with Icp and Kvco, the 1 MHz bandwidth; 1.41 um wide for matching to the bias resistor
XR1 vcp nz vss sky130_fd_pr__res_high_po_1p41 l=35.75
* C1 150 p: the zero at 125 kHz, a decade below the bandwidth, for 65 deg of phase margin; 82 units of 30 x 30.2 um
XC1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.2 m=82
* C2 3.5 p: first pole at 5.3 MHz, filters the pump's ripple at the reference rate; 2 units of 29.45 um square
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=29.45 l=29.45 m=2
* R3 4.0 k: the plan's third pole (6 k x 1.0 p = 6 ns, 27 MHz) kept with the C3 that the VCO
* really puts on vctrl: its varactors load it with 1.2-1.8 pF (blocks bench, vco_cvar_ff), more
* than the plan's whole 1.0 pF, so R3 is scaled to 4.0 k (6 ns at 1.5 pF) and no MIM is drawn for C3
XR3 vcp vctrl vss sky130_fd_pr__res_high_po_1p41 l=16.19
.ends lpf
