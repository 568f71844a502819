* lpf: passive third-order loop filter of lavssc (architecture: lpf row; DR-4, R-5).
* vcp from the charge pump; vctrl to the VCO's varactors. No vdd: the filter is passive only,
* so nothing but the pump (or the pump's cal-mode vdd/2 tap, DR-3) ever drives vcp.
*   zero: R1 C1 (8.5 k, 150 p) -> 125 kHz
*   pole: R1 with all that vcp sees above the zero: C2 + C3 + the varactors (1.5 + 2.4 + 0.8-2.4 p)
*         -> about 3.5 MHz, where the plan's 3.5 p C2 with the varactors alone put it
*   pole: R3 with C3 + the varactors (2.4 + 0.8-2.4 p) -> about 6 ns, 27 MHz, as the plan's 6 k x 1.0 p
* Why a MIM C3 (R-5): the varactors' load on vctrl is nonlinear in vctrl and carries the tank's
* common-mode ripple; a linear C3 at least as large as their largest load over the pump's range
* (2.36 pF at ff and 0.4 V, blocks bench: vco_cvar_0v4_ff) holds the third pole within 4.8-7.2 ns
* whatever vctrl is. With C3 at vctrl, C2 falls from 3.5 to 1.5 p so that R1's pole (and the phase
* margin: 64 deg at Kvco 100 MHz/V and 61 deg at 125 by the filter's equations with the PFD's
* half-period delay, the varactors at 1.5 p) stays where DR-4 put it; 3.5 p would give 59 and 56.
* res_high_po (about 325 ohm/sq, measured 230 ohm/um at w 1.41 plus 277 ohm of ends at tt);
* cap_mim_m3_1 (2.0 fF/um2 plus 0.15 fF/um of edge at tt). R1 is drawn 1.41 um wide: the bias's
* ib_cp resistor is drawn the same way, so Icp x R1 tracks only vdd (DR-5).
.subckt lpf vss vcp vctrl
* R1 8.5 k: sets the zero with C1 and, with Icp and Kvco, the 1 MHz bandwidth; 1.41 um wide for matching to the bias resistor
XR1 vcp nz vss sky130_fd_pr__res_high_po_1p41 l=35.75
* C1 150 p: the zero at 125 kHz, a decade below the bandwidth, for 65 deg of phase margin; 82 units of 30 x 30.2 um
XC1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.2 m=82
* C2 1.5 p: with C3 and the varactors, R1's pole near 3.5 MHz against the pump's pulses; one 27.2 um square
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* R3 1.5 k: 5.9 ns with C3 + the varactors' 1.5 p at vdd/2 (4.8-7.2 ns over their 0.8-2.4 p)
XR3 vcp vctrl vss sky130_fd_pr__res_high_po_1p41 l=5.32
* C3 2.4 p at the VCO's control pin: as large as the varactors' largest load on vctrl over
* 0.4-1.3 V at every corner (2.36 p); one 34.5 um square
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
.ends lpf
