# drift: `.options temp=` after the corner header does not set the temperature

What failed: the drift bench must simulate the VCO at -40 C and 125 C while keeping the corner's
process and supply. A first check deck set the temperature with `.options temp=125` after the
corner header (which ends with its own `.temp`). The deck ran without an error or warning, but at
the header's temperature: a 1 k resistor with tc1 = 1e-3 read 998 ohm (its 25 C value), a
res_high_po 0.35 x 35 um resistor 35.75 k, and an nfet (W 1, L 0.15, Vgs = Vds = 1.8 V) 476.9 uA, the
same as with no override. A bench built that way would have shown no drift at all.

Cause: in ngspice 45 the header's `.temp` line wins over a later `.options temp=`.

Fix: the drift decks put a `.temp T` line after the header (vco.band_deck(..., temp=T)). ngspice
takes the later `.temp`: at 125 C the 1 k resistor reads 1098 ohm (1 + 1e-3 x 98 from its 27 C
tnom), the res_high_po 37.94 k and the nfet 417.3 uA; at -40 C, 933 ohm, 34.79 k and 523.4 uA.
`option temp=125` inside .control before the analysis also works. The drift decks at the
header's own temperature give the VCO part's frequencies to the digit (ss band 4 at 125 C,
ff band 4 at -40 C).

Runs: /work/dev/drift/tempchk/{none,options,dottemp,ctl,dottempm,optionsm}.sp with
build/dev/hdr/tt_025C_1v80.spice (tt, header .temp 25).
