* lpf: passive third-order loop filter of lavssc (architecture: lpf row; DR-4, R-5).
* vcp from the charge pump; vctrl to the VCO's varactors. No vdd: the filter is passive only,
* so nothing but the pump (or the pump's cal-mode vdd/2 tap, DR-3) ever drives vcp.
*   zero: R1 C1 (8.5 k, 150 p) -> 125 kHz
*   pole: R1 with all that vcp sees above the zero: C2 + C3 + the varactors (2.0 + 1.8 + 1.2-1.8 p)
*         -> about 3.5 MHz, where the plan's 3.5 p C2 with the varactors alone put it
*   pole: R3 with C3 + the varactors (1.8 + 1.2-1.8 p) -> 6 ns, 27 MHz, as the plan's 6 k x 1.0 p
* Why a MIM C3 (R-5): the varactors' load on vctrl is nonlinear in vctrl and carries the tank's
* common-mode ripple; a linear C3 at least as large fixes the third pole whatever vctrl is. With
* C3 at vctrl, C2 falls from 3.5 to 2.0 p so that R1's pole (and the phase margin, 64 deg at
* Kvco 100 MHz/V by the filter's equations with the PFD's half-period delay; 61 deg at 125) stays
* where DR-4 put it; 3.5 p with the MIM C3 would give 60 and 57 deg.
* res_high_po (about 325 ohm/sq, measured 230 ohm/um at w 1.41 plus 277 ohm of ends at tt);
* cap_mim_m3_1 (2.0 fF/um2 plus 0.15 fF/um of edge at tt). R1 is drawn 1.41 um wide: the bias's
* ib_cp resistor is drawn the same way, so Icp x R1 tracks only vdd (DR-5).
.subckt lpf vss vcp vctrl
* R1 8.5 k: sets the zero with C1 and, with Icp and Kvco, the 1 MHz bandwidth; 1.41 um wide for matching to the bias resistor
XR1 vcp nz vss sky130_fd_pr__res_high_po_1p41 l=35.75
* C1 150 p: the zero at 125 kHz, a decade below the bandwidth, for 65 deg of phase margin; 82 units of 30 x 30.2 um
XC1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.2 m=82
* C2 2.0 p: with C3 and the varactors, R1's pole near 3.5 MHz against the pump's pulses; one 31.5 um square
XC2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* R3 1.8 k: 6 ns with C3 + the varactors' 1.5 p at mid-range (5.9-6.5 ns over their 1.2-1.8 p)
XR3 vcp vctrl vss sky130_fd_pr__res_high_po_1p41 l=6.62
* C3 1.8 p at the VCO's control pin: as large as the varactors' largest load on vctrl (1.8 p,
* blocks bench, vco_cvar_ff); one 30 um square
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lpf
