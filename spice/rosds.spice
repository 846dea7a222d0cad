* rosds: 2.4 GHz cascode LNA linearized by modified derivative superposition (MDS).
* Top level: the six leaf cells, the lumped Q=8 inductors (spice/ind_q8.spice), the kit's MIM
* capacitors and rppd resistors, and estimated wire loads (cparasitic) on the nets between blocks.
* Ports: rfin (50 ohm input), rfout (to the mixer's gm input, 150 fF), t0..t3 (static trim pins,
*        0 or VDD), vdd, vss.
* This file includes nothing: the decks include it after the leaf cells and ind_q8.
.subckt rosds rfin rfout t0 t1 t2 t3 vdd vss
*
* --- Input loop: Cb, Lg, M1's gate and the degeneration L1 + L2, resonant at 2.44 GHz ---
* Cb: DC block at RFIN (DR-1), 10 pF (6.5 ohm at 2.44 GHz), so Lg stays small.
XCB rfin a cap_cmim w=81.6u l=81.6u
* Lg: tunes the input loop to 2.44 GHz, retuned on the extracted core (S11 over the band).
XLG a g1 ind_q8 l=7.2n
* Rb1: feeds vg1 to M1's gate; 10 kohm keeps its noise current small against the source.
XRB1 vg1 g1 vss rppd w=0.5u l=19.5u
* M1 and the cascode M2.
XMAIN g1 s1 d cas vss mid lna_main
* L1: M1's own degeneration; w L1 g1_M1 near 1.8 rotates M3's third-order current onto
* M1's (g3 plus the g2 it feeds back), the MDS condition (design notes, DR-3).
XL1 s1 sn ind_q8 l=2.63n
* L2: the common degeneration, shared by M1 and M3; L1/(L1+L2) = 0.65.
XL2 sn vss ind_q8 l=1.42n
*
* --- Auxiliary path: M3 fed through Cc from M1's gate, biased from the DAC's replica ---
* Cc: 4 pF against M3's gate capacitance near 0.55 pF gives a drive ratio k near 0.88
* (in this kit M3 must be driven hard: see the design notes on DR-4).
XCC g1 g3 cap_cmim w=51.6u l=51.6u
* Rb3: feeds vaux to M3's gate; 20 kohm with Cc gives an 80 ns corner far below the band.
XRB3 vaux g3 vss rppd w=0.5u l=39u
* Cbt: 2 pF from vaux to S, ten times vaux's own capacitance: vaux follows S at RF, so the
* replica M3r (its source on S, DR-15) neither rectifies S's RF nor carries RF (design notes).
XCBT vaux sn cap_cmim w=36.5u l=36.5u
* lna_aux's sr (M3r's source) joins S here.
XAUX g3 sn mid vaux vss sn lna_aux
*
* --- Output: drain tank, follower ---
* Ld: 2 nH (Q=8, 245 ohm parallel loss) with the tank MIM and Rld (430 ohm) sets the load near
* 155 ohm, a loaded Q near 5, so a +-10% capacitor corner (+-5% in frequency) costs under 1 dB
* of gain (design notes). Rld aims the gain near 13.5 dB: more costs output-limited IIP3 in the
* follower. The tank MIM (1.7 pF) with M2's drain and the follower's gate resonates Ld at 2.44 GHz.
XLD vdd d ind_q8 l=2n
XCT d vdd cap_cmim w=33u l=33u
XRLD d vdd vss rppd w=2u l=3.2u
XBUF d rfout vdd vss sf_buf
*
* --- Bias chain ---
XREF iref vdd vss beta_ref
XBIAS iref vg1 vcasb idac vdd vss bias_mirror
* Rcas and Ccas: filter and decouple M2's gate (5 pF: 13 ohm at 2.44 GHz).
XRCAS vcasb cas vss rppd w=0.5u l=7.5u
XCCAS cas vss cap_cmim w=57.7u l=57.7u
XDAC t0 t1 t2 t3 idac vaux vdd vss dac4
*
* --- Supply decoupling: 4 x 5 pF ---
XDEC1 vdd vss cap_cmim w=57.7u l=57.7u
XDEC2 vdd vss cap_cmim w=57.7u l=57.7u
XDEC3 vdd vss cap_cmim w=57.7u l=57.7u
XDEC4 vdd vss cap_cmim w=57.7u l=57.7u
*
* --- Estimated wire loads between blocks (cparasitic, c in F) ---
XW1 g1 vss cparasitic c=15f
XW2 s1 vss cparasitic c=10f
XW3 sn vss cparasitic c=10f
XW4 mid vss cparasitic c=20f
XW5 d vss cparasitic c=20f
XW6 g3 vss cparasitic c=15f
XW7 rfout vss cparasitic c=10f
XW8 vaux vss cparasitic c=5f
.ends rosds
