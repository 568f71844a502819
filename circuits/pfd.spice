* pfd: tri-state phase-frequency detector, static CMOS from transistors (no standard cells).
* Junctions (R-2): every MOS gives ad/as from its fingers' diffusions (W x 0.29 um each, drains
* shared between finger pairs) and pd/ps from their perimeters; without them BSIM4 drops them.
*   vdd vss   supply
*   en        0 = both flops held reset (asynchronous); 1 = run. en is retimed by a flop on ref's
*             rising edge, so the release takes effect on a ref edge (DR-3)
*   ref div   reference and divider clocks; the PFD acts on their rising edges
*   up upb    up and its complement, edge-aligned, for the current-steering pump
*   dn dnb    dn and its complement
*   refd divd ref and div through two identical delay lines, about 1.6 ns at tt (DR-7)
*   upl dnl   up and dn for the logic's lock detector, through small buffers from the flops' q
* Each flop is a positive-edge master-slave flop with D = 1 and an asynchronous reset. The reset
* starts from the slave nodes su/sd (they fall one gate before q rises) and goes through a delay
* set by a charging current, so that both up/dn pulses last 220-240 ps when ref and div coincide
* (no dead zone) at every corner (pfd_rdly). Helper cells are named pfd_* and used only here.

* --- static gates; sizes: NMOS 0.65 / PMOS 1.3 (the kit's pfet has about half the NMOS drive)
.subckt pfd_inv vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS: balanced edges
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small: local logic load only
.ends pfd_inv

* output driver: up/dn into the pump's switch gates (about 50 fF with wire), edges near 50 ps
.subckt pfd_invx vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 4 x pfd_inv: drives the pump's switches
XN y a vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 4 x pfd_inv
.ends pfd_invx

* pre-driver and the rb driver
.subckt pfd_inv2 vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2 x pfd_inv: drives one pfd_invx
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2 x pfd_inv
.ends pfd_inv2

* always-on pass gate that matches one inverter's delay in the upb/dnb paths
.subckt pfd_tg2 vdd vss x y
XN x vdd y vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2 x pfd_tg: into one pfd_invx
XP x vss y vdd sky130_fd_pr__pfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 2 x pfd_tg
.ends pfd_tg2

.subckt pfd_nand2 vdd vss a b y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as pfd_inv's PMOS
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as pfd_inv's PMOS
XNA y a m vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series: twice the NMOS width
XNB m b vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ two in series: twice the NMOS width
.ends pfd_nand2

.subckt pfd_nand2x vdd vss a b y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 4 x pfd_nand2: drives r into both flops, or s
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 4 x pfd_nand2
XNA y a m vss sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 4 x pfd_nand2
XNB m b vss vss sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 4 x pfd_nand2
.ends pfd_nand2x

.subckt pfd_nor2 vdd vss a b y
* the flop's output gate: it drives q's load (about 40 fF), so it is the strongest gate. Where r finds
* q matters: a q still rising when r comes falls through vdd/2 sooner, so with 6 um PMOS and a 1.5 um
* NMOS the earlier of up/dn ended about 20 ps after the later one at ss (an S in charge against
* offset, docs/failures); 8 um PMOS settle q further and a 4.5 um NMOS on r makes its fall three
* times steeper: about 5 ps left at ss
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series: q settles before the reset (about 40 % stronger than 6 um)
XPB y b m vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XPA
XNA y a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast q fall on reset
XNB y b vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 3 x XNA: q's fall on r is steep, so q's level when r comes hardly moves it
.ends pfd_nor2

* transmission gate, on when c = 1 (cb = 0)
.subckt pfd_tg vdd vss x y c cb
XN x c y vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum-ish: drives one gate input
XP x cb y vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ passes the high level
.ends pfd_tg

* positive-edge master-slave flop with asynchronous reset r (rb its complement)
*   master: transparent while clk = 0; stores ab = not(d); r forces ab = 1 (content 0)
*   slave: transparent while clk = 1; q = NOR(s, r) with s = ab
*   s is a port: it falls a gate before q rises and starts the reset delay (pfd_rdly)
.subckt pfd_dff vdd vss d clk r rb q s
Xi1 vdd vss clk clkb pfd_inv $ minimum: internal node
Xt1 vdd vss d a clkb clk pfd_tg $ minimum: internal node
Xn1 vdd vss a rb ab pfd_nand2x $ 4x: clears the master fast and drives s through Xt3
Xi2 vdd vss ab af pfd_inv $ minimum: internal node
Xt2 vdd vss af a clk clkb pfd_tg $ minimum: internal node
Xt3 vdd vss ab s clk clkb pfd_tg $ minimum: internal node
Xo1 vdd vss s r q pfd_nor2 $ the strong output gate (8 um series PMOS)
Xi3 vdd vss q sf pfd_inv $ minimum: internal node
Xt4 vdd vss sf s clkb clk pfd_tg $ minimum: internal node
.ends pfd_dff

* refd/divd line stage: long-channel inverter (slow at small power) with a MIM load
.subckt pfd_slow vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel: slow at little charge
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel: slow at little charge
XC y vss sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ about 2 fF more: 1.5 ns over the line at tt
.ends pfd_slow

* lock-detector tap: a flop's q to the logic as up or dn, so that the wire (20 fF) and the logic's
* flop load the tap, not the pump's switch drive; a minimum first stage adds about 2 fF to q's 40
.subckt pfd_tap vdd vss a y
XP y1 a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: the least load on q
XN y1 a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xo vdd vss y1 y pfd_inv $ drives the wire to the logic (edges near 100 ps); the sample is 1 ns or more away
.ends pfd_tap

* matched delay line, about 1.6 ns at tt and 1.1 ns at ff: three slow stages, then one pfd_inv to square
* the edges (the line inverts three times and the output once: refd follows ref)
.subckt pfd_line vdd vss a y
Xs1 vdd vss a l1 pfd_slow $ three slow stages: about 0.5 ns each at tt
Xs2 vdd vss l1 l2 pfd_slow $ slow stage
Xs3 vdd vss l2 l4 pfd_slow $ slow stage
Xb1 vdd vss l4 y pfd_inv $ squares the edge for the lock detector's flop
.ends pfd_line

* reset delay: r rises a set time after both slave nodes su and sd have fallen (both flops set),
* and falls only once q has fallen (rn high), the stretch (rnd, four inverters) has passed and a
* flop's slave node is back high, so that the reset outlasts the clearing of both masters.
* The time is a charge of node x by a current source XP2 through the switches XSa-XSd (on while
* su = sd = 0), up to the threshold of the detector XDn/XDp. XP2 mirrors Iref = (vdd - Vsg)/R of
* XPd into XR: Iref rises when hot (Vsg falls) and so does XP2's share at its low drain voltage,
* which offsets the slower gates of the rest of the path at ss_125C; at ff_n40C the opposite.
* Over the three corners the up/dn overlap then spans about 1.1:1, where an inverter chain
* spans 1.7:1. x1 starts at vdd and shares its charge into x when the switches close. The switch
* pair is there in both orders (XSa-XSb, XSc-XSd): whichever flop is set first, one middle node
* (x2 or x3) is held at vdd and the other is emptied into x, so the overlap is the same for ref
* first and div first (with one pair it was 27 ps shorter for ref first at tt, a kink in the
* charge per cycle). Between resets x2 and x3 float near vdd (the gate coupling of su and sd
* lifts them 0.1-0.3 V above it, bounded by the switches' drain junctions).
.subckt pfd_rdly vdd vss su sd rn ens r
XPd vb vb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror diode: as XP2's length, so Vsg tracks XP2's
XR vb vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 112 k with its heads: Iref about 10 uA at tt, 18 uW
XCb vb vdd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 fF: holds vb against XP2's gate-drain kick
XP2 x1 vb vdd vdd sky130_fd_pr__pfet_01v8 W=4.8 L=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 11 x XPd: the charge current; its width sets the overlap (240-265 ps)
XSa x2 su x1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch pair su-sd, on while both flops are set
XSb x sd x2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSa
XSc x3 sd x1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same pair in the other order, sd-su: su and sd load alike
XSd x su x3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSc
XPe x ens vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en = 0: x and r held high (minimum: static)
XNr x rnd n1 vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ clears x once the stretch has passed; three in series, 2 x pfd_inv
XNu n1 su n2 vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ and a slave node is high (the switches are open): no fight with XP2
XNv n1 sd n2 vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XNu, for dn's flop
XNe n2 ens vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ and en = 1
Xs1 vdd vss rn s1 pfd_inv $ stretch chain, minimum: only its delay matters (about 100 ps)
Xs2 vdd vss s1 s2 pfd_inv $ stretch chain
Xs3 vdd vss s2 s3 pfd_inv $ stretch chain
Xs4 vdd vss s3 rnd pfd_inv $ stretch chain
XDn xb x vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ detector: NMOS-heavy, trips low on x's ramp and drives pfd_rdrv
XDp xb x vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ detector: pulls xb back up within about 100 ps at the reset's end
Xd2 vdd vss xb r pfd_rdrv $ r into both flops
.ends pfd_rdly

* r driver: both slaves' NOR (12.5 um of gate each), rb and 10 fF of wire
.subckt pfd_rdrv vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ r's rise starts the reset: strong
XN y a vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ r's fall ends it: not timing-critical
.ends pfd_rdrv

.subckt pfd vdd vss en ref div up upb dn dnb refd divd upl dnl
* --- enable retimed on ref's rising edge; cleared at once when en = 0
Xei vdd vss en enb pfd_inv $ minimum: en is slow
Xee vdd vss en ref enb en ens ses pfd_dff $ the same flop as up/dn
* Xed: a dummy of Xee on div, held as Xee runs (d = 1, reset off), so that div carries the same
* clock load as ref; without it ref had one flop more, came 13 ps late through a real driver, and up
* started 21 ps after dn at zero offset: -4.5 fC a cycle (pump bench, linearity part)
Xed vdd vss vdd div vss vdd edq eds pfd_dff $ dummy load on div, outputs unused
* --- the two flops, D = 1
Xfu vdd vss vdd ref r rb qu su pfd_dff $ up flop
Xfd vdd vss vdd div r rb qd sd pfd_dff $ dn flop, identical to the up flop
* --- reset: started by su and sd both low (both flops set), r held high while en = 0 (ens = 0);
*     rn = NAND(qu, qd) rises when the reset has cleared q and times the reset's end
Xra vdd vss qu qd rn pfd_nand2 $ 1x: off the timing path, light load on q
Xrd vdd vss su sd rn ens r pfd_rdly $ the reset delay, 220-240 ps at every corner
Xrb vdd vss r rb pfd_inv2 $ 2x: rb drives both masters' 4x NAND
* --- outputs: up = two inverters from qu; upb = a pass gate (always on) and one inverter, so
*     both edges leave together; a weak cross-coupled pair aligns the crossings
Xu1 vdd vss qu qub pfd_inv2 $ pre-driver, 2x
Xu2 vdd vss qub up pfd_invx $ output, 4x
Xu3 vdd vss qu qut pfd_tg2 $ matches Xu1's delay
Xu4 vdd vss qut upb pfd_invx $ output, 4x
Xu5 vdd vss up upb pfd_inv $ weak (1x against 4x): aligns crossings only
Xu6 vdd vss upb up pfd_inv $ weak, as Xu5
Xv1 vdd vss qd qdb pfd_inv2 $ as Xu1
Xv2 vdd vss qdb dn pfd_invx $ as Xu2
Xv3 vdd vss qd qdt pfd_tg2 $ as Xu3
Xv4 vdd vss qdt dnb pfd_invx $ as Xu4
Xv5 vdd vss dn dnb pfd_inv $ as Xu5
Xv6 vdd vss dnb dn pfd_inv $ as Xu6
* --- lock-detector copies: identical lines, so refd and divd match (DR-7)
Xlr vdd vss ref refd pfd_line $ refd line
Xld vdd vss div divd pfd_line $ divd line, identical
* --- lock-detector taps: up and dn to the logic from qu and qd, ahead of the output drivers, which
*     leaves the load on the pump's switch drive as it was; q feeds up and upb alike, so the tap's
*     small load delays both together (docs: failure note "logic: lock_det's up and dn had no
*     port on the top level")
Xtu vdd vss qu upl pfd_tap $ up to the lock detector
Xtd vdd vss qd dnl pfd_tap $ dn to the lock detector
* wire loads on the cell's own nets (floorplan guess)
* wire load
Cw_r r vss 10f
* wire load
Cw_qu qu vss 10f
* wire load
Cw_qd qd vss 10f
.ends pfd
