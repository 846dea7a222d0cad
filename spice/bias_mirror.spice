* bias_mirror: hands beta_ref's I_REF to the LNA: M1's gate bias, M2's cascode bias, and the
* bias current of dac4. Every output follows I_REF over corners.
* Ports: iref  (in: I_REF = 20 uA at tt from beta_ref, into a cascoded NMOS diode; the node
*              is also the cascode gate bias of the NMOS mirror, near 0.5 V),
*        vg1   (out: M1's gate bias, through Rb1 at the top; no DC load),
*        vcas  (out: M2's gate bias, through Rcas onto a MIM at the top; no DC load),
*        idac  (out: 6.4 uA at tt SUNK from dac4's PMOS diode, node near VDD - 0.5 V),
*        vdd, vss.
* M1 (lna_main) is 64 fingers of 2 um x 0.13 um at 7.0 mA, its source 3.6 ohm above VSS (the
* DC resistance of L1 + L2); M2 is the same size and carries M1 plus M3 (7.4 to 7.9 mA).
* M1's replica is K = 32 times smaller (two 2 um x 0.13 um fingers); the cascode-bias stack
* is 64 times smaller than M2 (two fingers).
.subckt bias_mirror iref vg1 vcas idac vdd vss
*
* --- Input: cascoded NMOS diode, 1 um x 2 um fingers (W/L 12.5 at 20 uA: weak-moderate
* inversion, Vgs near 0.33 V) ---
* RIN: 28 um x 1 um rppd (about 7.3 kohm): I_REF RIN near 0.15 V lifts iref above bn, so that
* iref biases the cascodes and MN0 keeps about 0.15 V of drain (self-biased low-voltage cascode).
XRIN iref bn vss rppd w=1u l=28u b=0
* MCI: MN0's cascode, 25 fingers like MN0.
XMCI bn iref xi vss sg13_lv_nmos w=25u l=2u ng=25
* MN0: the diode that terminates I_REF; its gate bn drives the bottom of every NMOS output.
XMN0 xi bn vss vss sg13_lv_nmos w=25u l=2u ng=25
*
* --- NMOS outputs, cascoded (this kit's NMOS lose 0.15 of Id per volt of Vds unless held) ---
* MNP/MCP: 25 + 25 fingers, 1:1, 20 uA into the PMOS diode MPD.
XMNP xp bn vss vss sg13_lv_nmos w=25u l=2u ng=25
XMCP pb iref xp vss sg13_lv_nmos w=25u l=2u ng=25
* MND/MCD: 8 + 8 fingers, 8/25 of I_REF = 6.4 uA sunk from dac4's iunit (the DAC's LSB: 15
* codes reach 96 uA, about 1.3 mA in M3, past the two-tone optimum at every corner). The
* cascode keeps dac4's reference off VDD (dac4's diode node moves with VDD) and needs only
* about 0.3 V.
XMND xd bn vss vss sg13_lv_nmos w=8u l=2u ng=8
XMCD idac iref xd vss sg13_lv_nmos w=8u l=2u ng=8
*
* --- PMOS mirror: 4 um x 2 um fingers, 2.5 uA each (1.25 uA per square: weak-moderate
* inversion, Vsg near 0.5 V at tt). L = 2 um: this kit's PMOS lose about 6 % of Id per volt of
* Vsd at L = 2 um against 10 %/V at 1 um, and every output here sees VDD's swing ---
* MPD: the diode, 8 fingers at 20 uA.
XMPD pb pb vdd vdd sg13_lv_pmos w=32u l=2u ng=8
* MPR: 88 fingers, 220 uA = 7.04 mA / 32 into the M1 replica.
XMPR vg1 pb vdd vdd sg13_lv_pmos w=352u l=2u ng=88
* MPC: 48 fingers, a 120 uA share (7.68 mA / 64) into the cascode-bias stack. Its drain vcas is
* only 0.11 to 0.16 V below VDD, where this PMOS is not fully saturated: it gives 112 uA at tt
* (M2's density with 0.15 mA of M3's) and 0.9 of its share at ss, which lowers vcas there and
* so keeps the 0.1 V of room that M2's drain swing needs (simulated at every corner).
XMPC vcas pb vdd vdd sg13_lv_pmos w=192u l=2u ng=48
*
* --- M1 replica: vg1. K = 32: two of M1's 2 um x 0.13 um fingers, drawn as two instances so
* that each finger draws its own mismatch (one finger alone gave 4.1 % sigma of M1's current in
* 30 samples; the M1 replica's Vth mismatch is the largest term) ---
* M2RA/M2RB: M2's replica, gate at vcas, so M1R's drain mr sits at M1's drain voltage mid (the
* same device at the same current density under the same gate): no DIBL error in the ratio.
* M2 is twice M1's width, so its replica here is four fingers (M2's current density).
XM2RA vg1 vcas mr vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2RB vg1 vcas mr vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2RC vg1 vcas mr vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2RD vg1 vcas mr vss sg13_lv_nmos w=2u l=0.13u ng=1
* M1RA/M1RB: M1's replica; the gates are tied to vg1 at the top of the stack, so the stack is a
* cascoded diode that settles where the replica carries MPR's 220 uA.
XM1RA mr vg1 sr1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1RB mr vg1 sr1 vss sg13_lv_nmos w=2u l=0.13u ng=1
* RS1: 32 x 3.6 ohm = 115 ohm, 8 um x 3.3 um rppd (116 ohm): the replica's source at M1's
* source voltage (L1 + L2 at their nominal DC resistance, half their 2.44 GHz loss: 25 mV at 7 mA).
XRS1 sr1 vss vss rppd w=8u l=3.3u b=0
*
* --- Cascode bias: vcas = Vgs(M2 at its density) + the wanted Vds of M1 ---
* M2C: M2's replica, diode-connected, at M2's current density (112 uA at tt in two fingers:
* M2 is 256 um, so 112 uA in 4 um is M2's density at 7.2 mA).
XM2C vcas vcas yc vss sg13_lv_nmos w=4u l=0.13u ng=2
* RY: sets M1's drain: 112 uA x 2.79 kohm = 0.31 V at tt (mid 0.31 V with 0.65 mA of M3's in
* M2, vcas 1.056 V). I_REF R goes as 1/(mu R) under the constant-gm law, like a square-law
* saturation voltage: 0.20 V at ss and -40 C (where vcas has least room), 0.41 V at ff and
* 85 C. The room at ss (0.11 V) sets RY; see the design notes for the
* conflict with M1's saturation at ss.
* With M2 at 256 um its Vgs is 60 mV lower, so RY is 1.3 times the first cut's (14 um): mid
* near 0.4 V at tt, about 0.26 V at ss and -40 C, with vcas still 0.1 V below VDD there.
XRY yc vss vss rppd w=1u l=14u b=0
.ends bias_mirror
