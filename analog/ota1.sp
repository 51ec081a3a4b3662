.subckt ota1 inp inn outp outn chop chop_b phi1 phi1_b phi2 phi2_b vcm ib vdda vss

* BIAS
* The ib pin feeds a cascode replica stacked on the reference diode, so ib itself is the NMOS
* cascode gate. The replica runs at the cascode's own density, which gives the sinks about 40 mV
* of Vds above their own gate voltage (0.20 V at ff_hot, 0.34 V at ss_hot) and leaves the rest
* to the swing.
XMCR ib ib nref vss sg13_lv_nmos w=2u l=1u  $ cascode replica, cascode W/L at the same current, short for 0.2 V of sink Vds at ff_hot
XMREF nref nref vss vss sg13_lv_nmos w=0.3u l=10u ng=2  $ reference diode 50 nA, sink density
XMTAIL tail nref vss vss sg13_lv_nmos w=0.6u l=10u ng=4  $ tail 100 nA, four reference fingers
XMBN1 vbp nref vss vss sg13_lv_nmos w=0.15u l=10u  $ 25 nA to the source diode, one finger
XMBP1 bp1 vbp vdda vdda sg13_lv_pmos w=0.6u l=10u  $ source diode, quarter W/L as a stack of two, widened with the sources
XMBP2 vbp vbp bp1 vdda sg13_lv_pmos w=0.6u l=10u  $ second half of the diode stack

* CASCODE GATE LINE
* A separate diode sets the cascode gates. The sources keep 0.20 V of Vsd at ss_cold and 0.24 V at
* ss_hot (0.15 V at ff and 0 C, where their Vdsat is lowest), and the cascodes stay saturated with
* the output 0.18 V above vcm at 1.14 V. Size this diode's length for the source Vsd as well as for
* the swing: at l=10u the sources sat at the edge of saturation and passed the cascode Vth mismatch
* on as an unchopped offset, 144 uV per mV.
XMBN2 vbc nref bn2 vss sg13_lv_nmos w=0.15u l=10u  $ 12.5 nA to the cascode gate diode, a stack of two fingers
XMBN3 bn2 nref vss vss sg13_lv_nmos w=0.15u l=10u  $ second half of the stack
XMBC vbc vbc vdda vdda sg13_lv_pmos w=0.15u l=20u  $ cascode gate diode, long for source Vsd, 64 dB at +-0.18 V at ss_hot

* INPUT CHOPPER
XSI1N inp chop gp vss sg13_lv_nmos w=0.3u l=0.13u  $ straight, inputs at 0.6 V
XSI1P inp chop_b gp vdda sg13_lv_pmos w=0.3u l=0.13u  $ straight, complementary half
XSI2N inn chop gn vss sg13_lv_nmos w=0.3u l=0.13u  $ straight
XSI2P inn chop_b gn vdda sg13_lv_pmos w=0.3u l=0.13u  $ straight
XSI3N inp chop_b gn vss sg13_lv_nmos w=0.3u l=0.13u  $ crossed
XSI3P inp chop gn vdda sg13_lv_pmos w=0.3u l=0.13u  $ crossed
XSI4N inn chop_b gp vss sg13_lv_nmos w=0.3u l=0.13u  $ crossed
XSI4P inn chop gp vdda sg13_lv_pmos w=0.3u l=0.13u  $ crossed

* INPUT PAIR AND SOURCES
XM1 f1 gp tail vss sg13_lv_nmos w=6u l=2u  $ input, weak inversion, gm 1.5 uS at 50 nA, l=2u for ro
XM2 f2 gn tail vss sg13_lv_nmos w=6u l=2u  $ input, matched half
XMP1 f1 vbp vdda vdda sg13_lv_pmos w=1.2u l=10u ng=2  $ source 100 nA, wide for a low Vdsat under the cascode
XMP2 f2 vbp vdda vdda sg13_lv_pmos w=1.2u l=10u ng=2  $ source, matched half

* UPPER FOLDING CHOPPER
* The folding nodes sit about 0.3 V below vdda, so PMOS switches alone conduct well.
XSU1 f1 chop_b xn vdda sg13_lv_pmos w=0.3u l=0.13u  $ straight
XSU2 f2 chop_b xp vdda sg13_lv_pmos w=0.3u l=0.13u  $ straight
XSU3 f1 chop xp vdda sg13_lv_pmos w=0.3u l=0.13u  $ crossed
XSU4 f2 chop xn vdda sg13_lv_pmos w=0.3u l=0.13u  $ crossed

* CASCODES
* The cascodes sit outside the choppers. A Vth mismatch between them shifts the folding nodes, and
* the source and input-pair output conductance turn that into an offset that is not chopped, so the
* PMOS pair is drawn with 36 um2 of gate each. Their bulk stays on vdda, because the body effect
* would take Vsd from the output swing.
XMCP1 outp vbc xp vdda sg13_lv_pmos w=12u l=3u  $ cascode, weak inversion, large against unchopped offset, l=3u for 1 dB of DC gain margin at ff_hot
XMCP2 outn vbc xn vdda sg13_lv_pmos w=12u l=3u  $ cascode, matched half
XMCN1 outp ib yp vss sg13_lv_nmos w=6u l=3u  $ cascode, weak inversion, l=3u for gm ro at ff_hot
XMCN2 outn ib yn vss sg13_lv_nmos w=6u l=3u  $ cascode, matched half

* LOWER FOLDING CHOPPER
XSL1 ka chop yp vss sg13_lv_nmos w=0.3u l=0.13u  $ straight, node near 0.2 V
XSL2 kb chop yn vss sg13_lv_nmos w=0.3u l=0.13u  $ straight
XSL3 ka chop_b yn vss sg13_lv_nmos w=0.3u l=0.13u  $ crossed
XSL4 kb chop_b yp vss sg13_lv_nmos w=0.3u l=0.13u  $ crossed

* SINKS
XMSA ka cmfb vss vss sg13_lv_nmos w=0.3u l=10u ng=2  $ sink 50 nA, long for F <= 2
XMSB kb cmfb vss vss sg13_lv_nmos w=0.3u l=10u ng=2  $ sink, matched half

* COMMON-MODE FEEDBACK
* Sense capacitors hold vcm - v(nref) once the refresh capacitors have settled. The common-mode
* error falls to about half each cycle, so the loop needs about ten cycles from an arbitrary charge.
XCCP cmfb outp cap_cmim w=5.77u l=5.77u  $ sense 50 fF
XCCN cmfb outn cap_cmim w=5.77u l=5.77u  $ sense 50 fF
XCRP rpt rpb cap_cmim w=5.77u l=5.77u  $ refresh 50 fF, equal to sense for fast start
XCRN rnt rnb cap_cmim w=5.77u l=5.77u  $ refresh 50 fF
XSR1N rpb phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u  $ refresh to vcm
XSR1P rpb phi1_b vcm vdda sg13_lv_pmos w=0.3u l=0.13u  $ refresh to vcm
XSR2N rnb phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u  $ refresh to vcm
XSR2P rnb phi1_b vcm vdda sg13_lv_pmos w=0.3u l=0.13u  $ refresh to vcm
XSR3 rpt phi1 nref vss sg13_lv_nmos w=0.15u l=0.13u  $ refresh to the bias level, node near 0.3 V
XSR4 rnt phi1 nref vss sg13_lv_nmos w=0.15u l=0.13u  $ refresh to the bias level
XSS1N rpb phi2 outp vss sg13_lv_nmos w=0.3u l=0.13u  $ share with the output
XSS1P rpb phi2_b outp vdda sg13_lv_pmos w=0.3u l=0.13u  $ share with the output
XSS2N rnb phi2 outn vss sg13_lv_nmos w=0.3u l=0.13u  $ share with the output
XSS2P rnb phi2_b outn vdda sg13_lv_pmos w=0.3u l=0.13u  $ share with the output
XSS3 rpt phi2 cmfb vss sg13_lv_nmos w=0.15u l=0.13u  $ share with the sink gates
XSS4 rnt phi2 cmfb vss sg13_lv_nmos w=0.15u l=0.13u  $ share with the sink gates

.ends ota1
