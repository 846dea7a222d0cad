# rosds design notes

Each design failure met on the way: what failed, its cause, its fix. Figures come from the
schematic (kind models, no layout yet) unless a note says otherwise; "exploration" means a
scratch netlist of the LNA core with ideal bias sources, run while sizing, not the product
netlist, and not kept.

## The plan's port list had no pin for the cascode node
- What failed: the architecture gives `lna_main` the ports `g s d cas vss`, yet M1's and M3's
  drains join at M2's source, which then has no pin for lna_aux's drain.
- Fix: `lna_main g s d cas vss mid`, mid appended so the plan's order stands.

## M3 in weak inversion with k near 0.5 cancelled too little (DR-4)
- What failed: with M3 of 256 um and k near 0.6 (Cc 0.5 pF), M3's third-order drain current was
  about a sixth of M1's in exploration two-tone runs at tt: the IIP3 moved by under 1 dB over the
  whole bias range.
- Cause: the review's weak-inversion law g3 = I/(6 (n UT)^3) holds in this kit only below about
  0.2 uA/um; above it g3 peaks near 1e-3 A/V^3 per um of width (moderate inversion). M1's residual,
  g3 plus the g2 that the degeneration feeds back, is near 0.2 A/V^3, so M3 needs several hundred um
  driven nearly fully.
- Fix: M3 650 um (325 fingers of 2 um), Cc 4 pF for k near 0.88. A design sweep (W3 400, 500 and
  650 um; Cc 4 and 8 pF; L1/(L1+L2) 0.65, 0.75, 0.85; the input retuned each time) kept the
  650 um, 4 pF, 0.65 set, the only one whose two-tone optimum lay inside the DAC's span at all three
  corners in exploration. M3's gate capacitance now serves as the plan's Cex, which is left out.

## L1 + L2 near 0.7 nH rotated too little (DR-3)
- What failed: at L1 + L2 = 0.8 nH, M3's third-order current reached M1's only at the wrong phase:
  the residual did not drop below half.
- Fix: L1 = 2.63 nH, L2 = 1.42 nH, as the MDS paper's own choice of a few nH suggests. w L1 g1_M1
  is near 2.0 at tt (g1_M1 48.5 mS, model bench at code 10, extracted; this note gave 1.7 for the
  first circuit). The input still matches (S11 under -23 dB at tt) with Lg = 6.66 nH; Lg's loss
  (12.8 ohm at Q = 8) costs NF, which stays under 3.4 dB at tt (small_signal, schematic).

## M1 at the edge of saturation
- What failed: with vcas 0.2 V below VDD and M2 the size of M1, M1's drain sat at 0.29 to 0.31 V:
  M1's in-circuit g3 was -0.36 to -0.39 A/V^3 (trim bench fits), its g2 near zero, and the
  baseline IIP3 3 dB lower; at ss (1.08 V, -40 C) mid fell to 0.20 V, under M1's saturation
  voltage. The bias chain could not keep vcas 0.1 V below VDD and mid above saturation there.
- Fix: M2 256 um (its Vgs 60 mV lower), bias_mirror's M2 replicas at M2's density, RY 1.3 times
  longer: mid 0.38 V at tt (supply bench), M1's g3 -0.20 A/V^3.

## A Q = 8 drain tank alone moved 2 dB with the capacitor corner
- Cause: the kit's MIM moves +-10% (cap wcs/bcs), the tank's frequency +-5%, against a tank
  bandwidth of 300 MHz.
- Fix: Ld 2 nH with a 590 ohm rppd across it, loaded Q near 5.6; the tank peaks at 2.40 to 2.44 GHz
  at tt. The first cut's 293 ohm gave 12.0 dB at tt and -40 C (just under the 12 dB row); 590 ohm
  gave 14.2 to 14.6 dB and lowered the load's noise (NF 3.59 to 2.83 dB at 27 C), but cost
  output-limited IIP3 (tt: 9.1 dBm at the best code, and the MDS benefit fell to 5.9 dB); 430 ohm
  aims the plan's 13.5 dB: 13.4 to 13.8 dB at tt, IIP3 11.4 dBm, benefit 7.9 dB.

## The follower is DC-coupled
- The drain node d sits at VDD in DC; an AC-coupled gate could be biased no higher, so Cs buys
  nothing and is left out. The follower's output sits at 0.42 V at ss and -40 C (0.6 V at tt):
  its room at -20 dBm is printed by im3_sweep (DR-2).

## The trim's DC criteria miss the two-tone optimum
- What failed: on the product netlist at tt the plain balance g3_M1 + |k|^3 g3_M3 picks code 1 and
  the equation-12 residual |eps| code 0, while the two-tone optimum is code 5 (runs/trim_sweep.csv:
  code 0 3.53 dBm, code 5 11.40 dBm, schematic).
- Cause: M3 works on the plateau of its g3, where its g3 hardly moves with the code and what moves
  the third-order current is M3's g2 and gate charge and M1's drain and body terms. A numerical
  Volterra of both devices on the .ac network (exploration: drain current in vgs, vds and vbs,
  gate charge in vgs) still missed the baseline IIP3 by 2 to 3 dB and the trend with the code.
- Fix for the first cut: the search picks the code whose M3 DC current is nearest 0.47 mA, where
  the optimum lay at tt and ff_hot; both DC residuals are printed beside it. At ss_cold the rule
  picks code 11 (3.85 dBm) where code 6 is best (6.19 dBm), 2.3 dB short (runs/trim_sweep.csv).
  The optimum M3 current rises with temperature (about 0.27, 0.44 and 0.49 mA at -40, 27 and
  85 C), which a constant target ignores. The model's full
  residual is to replace the rule (signoff/pending).

## Trim sweeps found no operating point at ss_cold
- What failed: DC sweeps of the gate sources from -60 mV found no operating point at some codes at
  ss_cold; ngspice fell back to a transient operating point (the bench refuses it).
- Fix: each sweep starts at the operating point and runs outwards, from nodesets taken from a
  first operating-point run.

## ngspice 45 and the source resistor's noise temperature (DR-6)
- What failed: an instance `temp=16.85` on a resistor gives its noise at TNOM + temp (317 K), not
  290 K (measure tests pin it). A matched load at 290 K doubles the output noise.
- Fix: the source resistor is `noisy=0` and NF = 1 + S_in/(4 k T0 Rs), the same as a source at
  290 K at any corner temperature; the 150 fF load is noiseless.
- After `ac` then `noise` in one deck, `setplot previous` selected the AC plot: the bench names
  `noise1`.

## The bias chain (beta_ref, bias_mirror)
- A plain beta multiplier gave 37 %/V of I_REF against VDD (this kit's NMOS lose 0.15 of their
  current per volt at L = 2 um): resistor-biased low-voltage cascodes and L = 4 um PMOS give 6.6 %/V.
- The start-up stayed on and I_REF came out twice too high with a weak sense device: the sense
  device now sits on MA's gate at MA's density.
- A one-finger M1 replica (K = 64) gave 4.1 % sigma of M1's current: K = 32 as two instances, 3.2 %.
- Left open: the constant-gm reference runs 0.64 times at ss_cold and 1.51 times at ff_hot; M1
  carries 4.4 mA at ss_cold and 10.4 mA at ff_hot (trim bench), since M1 is velocity-saturated and
  its gm does not follow the constant-gm law. A CTAT share in beta_ref is the candidate fix.

## The DAC (dac4)
- The on switch (gate at VSS, well at VDD) conducts only a body-affected threshold above ground, so
  each unit keeps 0.40 V, not 0.48 V, at ss_cold full scale: still saturated (0.16 V to spare).
- The LSB was doubled to 6.4 uA with the wider M3 (the DAC's span must pass the optimum at every
  corner); the units became two 3 um fingers so their density, Vgs and Vdsat stay.

## Run time
- Two tones at a 1 ps step took 75 s at one corner on the product netlist; at 2 ps, 40 s with the
  numerical floor at -90 dBc (two_tone, tt).
- The function bench (1.53 us at a 10 ps step limit since the tone moved to 1.5 us, and the
  settled circuit's .op and .ac) takes about 140 s at one corner (it was 1.03 us and 100 s).

## Where the fifth order is made (DR-11; im5_nodes)
- Run: the bench im5_nodes (make im5-nodes), two tones at -20 dBm per tone, schematic at tt,
  2026-12-24, IM3 and IM5 of each node against its own tone, at the tabled code and at code 0.
- With M3 off (code 0) the fifth order at d is -84 to -88 dBc; with M3 at its trim it is -72 to
  -73 dBc, while the gate-source voltages carry -69 to -71 dBc: the fifth order is M3's. M3's g3 (a
  2 um finger's DC sweep at tt) has a plateau of 0.75 to 0.97 mA/V^3 per um from 0.38 to 0.54 V,
  about as wide as M3's two-tone swing at -20 dBm (86 mV peak): the swing runs off the plateau into
  weak inversion, where g3 falls to a quarter. A 13 dB cut of M3's fifth order at a fixed
  cancellation needs its swing cut by 2.2 and its width raised tenfold (6.5 mm); not done.
- At RFOUT the first cut's follower added third order of its own (tt: -64.4 dBc at d, -57.7 at
  RFOUT) and at ss_cold clipped (-43.6 dBc at RFOUT against -65.5 at d): see the follower.

## The follower ran out of current and room at ss_cold (DR-12, R2, R7)
- What failed: sf_buf's sink mirrored bias_mirror's 100 uA, which the constant-gm reference cuts
  to 0.64 times at ss_cold: the follower ran at 1.86 mA there. A follower alone at that current
  (exploration: 190 mV per tone in, 150 fF out) gave IM3 -43.6 dBc and IM5 -62.1 dBc, the figures
  of the whole LNA; the sink's knee was 0.16 V, not the 0.1 V of its comment.
- Fix: a resistive sink (rppd, 160 ohm) and a 450 um follower. Alone at ss_cold: IM3 -52.3 dBc,
  IM5 -79.1 dBc; at tt -60.8 and -85.4 dBc. Its current follows RFOUT's level (2.8 mA at ss_cold,
  3.9 mA at tt, 4.9 mA at ff_hot) and has no knee; the follower's bias chain (MPB, MD, MSK) and
  bias_mirror's port ibuf are gone, and their noise with them (R7): NF at tt and 27 C from 3.24 to
  2.80 dB (small_signal, schematic).
- The wider follower loads d: the tank MIM went from 33.8 to 33 um square (gain 12.70 to 13.55 dB
  over corners and temperatures on the schematic, against 12.56 to 13.84).

## im3_slope: three recorded attempts
- Attempt 1, the first cut (runs/trim_sweep.csv and the first sign-off): worst local slope 6.05
  at tt, 3.79 at ss_cold, 2.22 at ff_hot.
- Attempt 2 (runs/im3_attempt2.csv, tt): M3r 46 fingers on S (7.07:1, half the code step). The
  finer step shows the same picture: the codes that cancel (6 to 10) put the -30 dBm products
  within 10 dB of the run's floor; above them the upper side's -25 to -20 dBm slope climbs to 4.5.
- Attempt 3 (runs/im3_attempt3.csv, all corners): the follower with a resistive sink. ss_cold's
  slopes are now cubic at codes 1 to 12 (3.26 at code 12), ff_hot's at codes 10 to 15 and 0;
  at tt only codes 0 and 1 (2.94 to 3.17), where the MDS benefit is under 0.3 dB; codes 12 to 15
  give 3.5 to 5.1 on the upper side, codes 7 to 11 no slope above the floor.
- Conclusion: DR-11 holds. At tt no code gives both im3_slope and the 6 dB of mds_benefit; the
  fifth order is M3's own (above). The final circuit's sweep (runs/trim_slopes.csv, extracted)
  agrees: tt is cubic only at codes 0 and 1 (2.94 to 3.19, IIP3 3.8 to 3.9 dBm), has no slope
  above the floor at codes 9 to 12, and reads 3.40 to 3.76 at 13 to 15. mds_benefit keeps tt's
  code; im3_slope stays pending with these records; ss_cold and ff_hot are cubic at their codes.

## The two-tone floor was the bias settling, not the solver
- What failed: on the extracted core two_tone's floor read -75 to -78 dBc (row: at most -80) at
  the tabled codes.
- Cause: the largest bins were the tones' neighbours at 2.40, 2.44 and 2.48 GHz, where no mixing
  product lands; they fall from -78 to -100 dBc over four 50 ns windows of a 260 ns run
  (exploration, ff_hot): the gain drifts from the operating point. With the tones on, M3r (its
  source on S since DR-15) rectified S's RF: vb fell by 0.5 mV at ff_hot and 1.3 mV at ss_cold, and
  M3's gate followed through Rb3 (20 kohm) and Cc + Cgs3 (4.6 pF), 90 ns.
- Tried: Rb3 2 kohm settled the gate (ff_hot -88.8 dBc) but not vb at ss_cold (-74.4 dBc), cost
  0.3 dB of NF and turned M3's drive (tt IIP3 at code 10 from 10.95 to 7.85 dBm). M3r's source fed
  from S through 20 ohm with 10 pF to ground settled everything (-87.5 to -94.4 dBc) but loaded S
  with about 21 ohm at 2.44 GHz, next to L2's 22 ohm, and took the MDS optimum away (tt, every code
  within -0.3 to 4.0 dBm; runs of the trim_slopes bench, extracted).
- Fix: a 2 pF MIM from vb to S (ten times vb's own capacitance), Rb3 back to 20 kohm: vb follows S
  at RF, so M3r neither rectifies nor carries RF, and S is not loaded. Exploration on the extracted
  core at the codes of the time (tt 10, ss_cold 8, ff_hot 10): floor -86.0, -87.6 and -85.6 dBc,
  IIP3 13.3, 2.9 and 5.3 dBm, against -77.4, -75.5 and -78.6 dBc without it.

## The replica ratio rides on the drain voltage
- M3r's drain is vb (0.27 to 0.48 V) and M3's is mid: in the circuit one code moves M3 by 23 uA at
  ss_cold, 51 uA at tt and 105 uA at ff_hot (trim bench), 5.6 to 10.8 times the DAC's step, not
  7.07. The trim measures M3's current, so the table absorbs it; lna_aux's own row holds the drain
  at vb to read the drawn ratio.

## The trim target follows temperature (the rule before R19)
- The two-tone optimum and the cubic codes lie at different M3 currents at each corner
  (runs/trim_slopes.csv, extracted). The first rule, 0.45 mA at 27 C times (T / 300 K)^4
  (0.16 mA at ss_cold, 0.91 mA at ff_hot), was calibrated on the record of the circuit before
  the slow gate feeds: it picked tt's best code (10, 13.30 dBm) and, at ss_cold and ff_hot, codes
  whose slopes stayed cubic (9: 2.84, 3.39 dBm; 10: 3.25, 5.30 dBm).
- With seven leaves drawn the rule missed at ss_cold (runs/trim_slopes.csv remade on that
  circuit): every code from 6 up reads a slope above 3.3 there (code 9: 3.79), because the drawn
  follower's load makes its own higher orders at -20 dBm. Codes 0 to 5 stay within 3.24 there,
  and at ff_hot codes 8 to 15 within 3.23.
- First try: 0.40 mA at 27 C times (T / 300 K)^5.5, which tables tt 9, the drawn circuit's best
  code (13.84 dBm against 10.67 at 10), ss_cold 5 and ff_hot 12. The sign-off run (2026-12-25)
  met im3_slope (3.24) but missed mds_benefit, 4.80 dB against at least 6: that row is set on the
  schematic, whose optimum stays at code 10 (7.04 dB there).
- The rule is now 0.44 mA at 27 C times (T / 300 K)^6 (0.097 mA at ss_cold, 1.27 mA at ff_hot):
  tt 10, where the schematic's MDS benefit is, ss_cold 5 (3.24 dB/dB, 1.91 dBm) and ff_hot 15
  (3.20 dB/dB, 3.43 dBm) on that record. The drawn circuit's tt optimum, one code lower, is given
  up for the binding row. The worst corner's IIP3 falls from 3.55 to 1.91 dBm, far above
  -6 dBm. It is a rule calibrated on the record; the model's own rule is printed beside it by the
  trim bench (model_code).
- The trim bench's probe in S's return now carries M3's current alone: M3r's source reaches S
  through its own pin, outside the probe.

## The crossings (make crossings)
- Every limit of the specification met at the six crossings (runs/crossings.csv, `make crossings`
  of 2026-12-25, extracted). The supply current, bounded at typical only, reads 16.07 mA at ff,
  1.08 V, 85 C and 14.93 mA at ff with wcs passives (code 15: the constant-gm reference and M1's
  velocity saturation). The trim bench there shows M1's current following the inductors' DC resistance: 8.3 mA with a tenth and 6.0 mA with the
  whole of the 2.44 GHz loss, against 7.0 mA nominal, since bias_mirror's RS1 replicates the nominal
  drop. Left open: a replica of L1 + L2's DC resistance is not to be had on chip.

## mds_benefit's 'tool:' rows were not true (R8)
- What failed: mds_benefit, whose row the specification sets on the schematic, listed the six
  leaves as cells yet included their schematics in place of $SIGNOFF_NETLIST; signoff refused its
  figures ("never read $SIGNOFF_NETLIST"), and the two rows stood pending as 'tool:' rows.
- Cause: the bench, not signoff. A bench that lists cells must simulate signoff's netlist (here
  the extraction); kind models runs a command bench with no cell, which still reads
  $SIGNOFF_HEADER.
- Fix: the bench lists no cell, says why in its opening lines, and `rf.Run(schematic=True)` no
  longer asks for a netlist. `signoff sim signoff/rosds.toml mds_benefit --corner tt` (schematic,
  2026-12-24, the circuit with the slow gate feeds) judged both rows met: 7.07 dB (11.53 against
  4.46 dBm) and 0.36 dB.

## The planted DAC fault with the DAC drawn
- What failed: the patch that swaps two of dac4's bit weights in its netlist made the folded
  extraction no longer dac4's (signoff: a crash, no catch). Fix: the patch swaps the gates in the
  layout script too, and the fault rebuilds the extraction (build = "make extract").

## Extraction: fingers folded (DR-14)
- Magic lists every finger: with lna_main, lna_aux and dac4 extracted that way one tt two-tone run
  took 9 min 16 s (with about twelve other ngspice runs on 8 cores); folded back into one device
  each (extract/fold.py: widths, fingers and junction areas and perimeters add up, Magic's
  capacitors kept), 1 min 22 s under the same load. rosds.toml signs off on the folded netlists.
- The extraction moved the input match: S11 worst -14.7 dB with Lg 6.66 nH; Lg 7.2 nH gives -18.1
  dB (small_signal, extracted).

## Layout
- lna_main: the Via1 end-cap failed at both ends of the mid bar (M2.c1): the bar runs 0.3 um past
  the end stripes.
- lna_aux: a row's drain strap 0.4 um from the next row's gate strap coupled d to g by 54 fF: a 1 um
  row gap brings it to 31 fF.
- bias_mirror: the PMOS fingers' own pSD left 0.04 um gaps (pSD.b, 188 errors): one pSD rectangle
  over each PMOS row. MN0's and MNP's odd 25th fingers at opposite row ends put their centroids
  3.4 um apart: the middle rows shift by half a row.
- dac4: only n0a kept its name in the extraction (units of one bit can't be told apart): each unit's
  drain is labelled with the schematic's name. Bit 0 sits alone in slot 8 beside the reference in
  slot 9, so its centroid is 5 um off the row's centre; bit 0 and the reference straddle it.
- sf_buf: the first cut, three rows of 75 fingers, ran the in straps beside the out straps (in to
  ground 69 fF, extracted); two rows facing one shared in bus, vdd straps outside, bring it to
  40 fF. The first cut's Via2 and Via3 arrays on the straps failed DRC and were redrawn.
- beta_ref: the first floorplan took 13459 um2, the drawn one 11985 um2. itim's track beside iref
  coupled 88 fF into it; with the tracks reordered, 4 fF.
- feed_bypass: the pass gates' stripes at the kit's minimum pitch shorted source to drain in LVS;
  the stripe pitch is the gate length plus 0.38 um. The gate pads are sized for M1.d, and the timer
  MIM's top plate is reached by a TopMetal1 strap.
- The project writes no rule script of its own: signoff's drc runs the kit's deck, main and extra
  rules, which hold LU.b (latch-up tie distance) and the wide-line spacings (M1.e, M1.f, Mn.e,
  Mn.f, TM2.bR).

## Two KLayout runs at once broke each other (R14)
- What failed: a fresh clone's CI ended SIGNOFF FAIL on the fault dac_swapped_bits with a build
  error, and passed on another run of the same tree.
- Cause: the kit's PCell library writes each device's preprocessed code into Python's temporary
  folder as it loads (`bondpad_code_pre.py`, `SVaricap_code_pre.py`, ...) and deletes it after.
  signoff builds its planted faults side by side, so one KLayout run deleted the other's file
  (FileNotFoundError in the library's `__init__.py`). Reproduced outside signoff with
  layout/dac4.py, 48 runs eight at a time, twice: 4 and 1 failed so with the shared folder.
- Fix: every KLayout run in the Makefile gets a TMPDIR of its own under build/tmp/ (one a target),
  and the centroid test gives its run the test's own folder. The same 48 runs, each with its own
  folder: none failed.

## The model: M1 and M3 in their gate voltage alone missed code 0 by 9 dB (DR-13)
- What failed: the model's first cut, M1's and M3's drain currents as polynomials in their own
  vgs on the circuit's .ac network, gave 13.0 dBm at code 0 at tt where two_tone gives 3.79 dBm,
  and 1.2 dBm at code 10 where it gives 13.30 (exploration: the model's decks on the extracted
  leaves, variants not kept). Its linear network held: every node's tone agreed with the
  transistors' within 2% (runs/im5_nodes.csv).
- Cause: at code 0 the third order is made at M1's drain and in the cascode, not at M1's gate:
  M1's current in vds (mid swings 30 mV against M1's 27 mV vgs) and M2's in its own vgs and vds
  (d swings 200 mV per tone at -20 dBm).
- Fix: every device in the signal path is an element of the model: M1 in vgs, vds and vbs (a
  nested in-circuit sweep of its gate source, its source probe and the cascode gate), M2 in vgs
  and vds, M3 in vgs and vbs, the follower in vgs, and the gate charges of M1 and M3. Code 0 at
  tt then reads 4.75 dBm against 3.79 (model_code0 bench, sign-off run).

## M3's body and gate charge moved the model's null by five codes
- What failed: with M3's vbs added to its channel (gmb about 0.19 gm, the weak-inversion slope
  factor), the model's null moved from code 15 to code 5; the transistors' lies at 10 to 11.
- Cause: M3's gate charge was fitted in vgs alone and returned to its source. Below threshold
  the gate charge is mostly depletion charge, set by the gate-to-substrate voltage: at code 10
  M3's gate swings 65 mV against ground but 44 mV against its source.
- Fix: each gate charge is fitted in vgs and vbs from two .ac drives at every point of a grid
  (the gate's own source, then the source's probe), its gradient matched by least squares; M3's
  returns to the substrate, M1's (strong inversion, channel charge) to its source. The model then
  follows the transistors within 0.5 dB at tt's codes 2 to 9 and within about 1.5 dB at the other
  corners' codes (runs/model_codes.csv against runs/trim_slopes.csv).

## The model's figure near the null hangs on the fit's weights
- What failed: when the DC sweeps were split into quadrants from the operating point (below), the
  points on the axes came twice into the fits, and the model's IIP3 at tt's code 10 fell from 11.61
  to 10.80 dBm: the goal model_iip3_error_db read 2.49 dB, a miss (sign-off run, 2026-12-24).
- Cause: near the null the third order is a difference of terms ten times larger (DR-13); a
  change of the fits' weights that moves each term by a few percent moves the residual by 1 dB.
- Fix: each grid point enters the fit once (11.49 dBm, 1.80 dB). The margin is small; the figure
  is the model's, read as it is.

## The model's operating points needed gmin stepping
- What failed: every .ac of the model's decks solves its own operating point; from nodesets
  printed at ten digits half the codes needed gmin stepping (about 0.9 s each, 41 of them a code)
  and ss_cold's code 0 fell back to the transient operating point.
- Fix: the nodesets are printed at sixteen digits and left off the model's own inserted nets and
  the passives' inner nodes; the operating points then converge directly (a code in 4 to 10 s).
- Then at ss_cold's code 0 a DC sweep that started at a corner of its grid fell back to the
  transient operating point: each sweep now runs from the operating point outwards, a quadrant
  a dc command, and a deck that still falls back runs again with nodesets on the top cell's nets
  alone, then with none (slower, converged). Two of 40 ss_cold samples at code 0 needed the last.
  The model bench runs code 0 only at tt (bench model_code0), where its row is.

## The model's predicted IM3 slope does not follow the transistors'
- What failed: the trim rule of the model (its best IIP3 among codes whose predicted slope over
  -30 to -20 dBm stays within 3 +- 0.3) would table ss_cold 15 and ff_hot 6, whose two-tone
  slopes are 3.91 and 2.61 (runs/trim_slopes.csv): im3_slope, met at those corners, would fail.
- Cause: the slope is set by the fifth order near the null, and the model's fifth order is not
  right. Three forms were tried on the same blocks (exploration): the series summed at each power
  (model/harmonic.py) with the fits over the swing of a -25 dBm tone, the same with M3 fitted to
  +-120 mV at degree 7, and the third-order kernel plus every element's direct fifth-order term.
  None follows the transistors' slopes: at tt codes 2 to 8 the transistors read 1.1 to 2.6 and
  the model 2.4 to 3.2; at ss_cold codes 12 to 15 the transistors read 3.3 to 3.9 and the model
  2.9 to 3.1. A fourth form, M3 as the exponential of a polynomial fitted over +-150 mV (its whole
  two-tone swing at -20 dBm), M2 over +-0.4 V of drain and the follower over +-0.2 V, gives the
  transistors' trend at tt (codes 2 to 8 falling from 2.70 to 2.09, codes 14 and 15 above 3.3),
  but the same wide fit moves M3's local g3 by a few percent and the model's null by three codes
  (7.6 dBm at code 10 against 13.3): the IIP3 and the slope do not yet come from one fit.
- A fifth form keeps the narrow fits' third order (so the null stays where the Volterra figure
  puts it) and adds the wide exponential fit of M3 beyond it, with M2 and the follower as wide
  polynomials (exploration: the model's code with wider sweeps on the product netlist, not
  kept). It follows the transistors'
  slopes: at tt codes 1 to 8 read 2.93 to 1.18 against 2.94 to 1.11, codes 13 to 15 4.15 to 3.58
  against 3.76 to 3.40; at ff_hot codes 7 to 15 read 3.38 to 3.19 against 3.41 to 3.28. Its wide
  sweeps found no operating point at ss_cold (not yet run there).
- With a slope that follows, the rule meets DR-11 head on: at tt only codes 0 to 2 are predicted
  cubic, as the transistors' 0 and 1, so the rule tables code 0 there, the auxiliary path off,
  and mds_benefit (a binding row, 7.42 dB at code 10 on the bench's own figure) falls to nothing.
  The table is not changed for a rule that turns the linearizer off at typical; the choice
  between im3_slope and mds_benefit at tt is for the design review (DR-11).
- What stands: the table kept the temperature-scaled M3-current target until the rule from DC
  sweeps (R19); the trim bench prints the model's IIP3 at the tabled code, the model's own rule
  and its code (model_code), and writes both per code (runs/model_codes.csv).

## The replica fault needed an upward slip
- What failed: M3r typed as 23 or 22 fingers (half) could not be drawn: with 11 or 12 fingers a
  row, the vb legs and the sr spine between them no longer fit inside M3r's span, and the cell's
  extraction shorted vb to sr.
- Fix: the planted fault slips M3r up, to 92 fingers (its width in um typed as its finger
  count): the ratio halves to 3.53 and the trim search picks code 15 at tt, where the table has
  10.

## The two-tone floor was a bias drift through the gate feeds (R9, DR-19)
- What failed: at the tabled code the floor after 10 ns stood at -86 dBc at tt (-110 dBc at code
  0), so tt's -30 dBm product stood within 10 dB of it and im3_sweep gave no slope; after 300 ns
  of settling the floor was -119 dBc.
- Where: the bias_drift bench (`make bias-drift`) prints the DC of g1, vg1, g3, vaux, S, mid, cas,
  d and RFOUT as the mean of a coherent 50 ns window slid through a 310 ns two-tone run.
  runs/bias_drift_before.csv is that record on the landed circuit (Rb1 10 kohm, Rb3 20 kohm; tt
  and the inductor-DC crossings, extracted). At tt and code 10 the tones move mid, d, RFOUT and S
  at once and they stay put; g3 falls 74 uV and g1 42 uV and both creep back over about 100 ns
  (Rb3 with Cc + Cgs3, Rb1 with Cb): the gate charges' rectified part, and through Cc (k near
  0.88) g1's move lands on g3 too.
- The two paths: M3's Vgs drift inside the window (its step less its value after 300 ns) reads
  -54, -79 and -111 uV with the inductors' DC loss at a tenth, a half and the whole of the RF
  loss, floor -88.5, -86.0 and -83.6 dBc. S's rise through L2's DC resistance (10, 56 and 113 uV)
  is one part, about -31 uV at the nominal share; the gate charge through Rb3 and Rb1 is the other,
  about -48 uV at no DC resistance. Both relax through the gate feeds, so the feeds' time constant
  is the lever: the share of a step that falls inside the 10 to 60 ns window must drop from 0.38
  to under 0.075 (DR-19).
- First attempt, kept: Rb1 and Rb3 of 250 kohm (rhigh, 2.5 us with Cb, 1.2 us with Cc + Cgs3).
  On a scratch copy with no bypass, tt's floor at code 10 read -109.7 dBc after 10 ns. Rb3 alone
  slow is not enough (R13's copy: -98.0 dBc), since g1's own creep reaches g3 through Cc. The feeds
  also lower the resistors' noise: NF at ss_cold and 85 C 3.36 dB before, 3.25 dB with the feeds
  and small switches.
- Result (extracted, `signoff sim signoff/rosds.toml two_tone --corner tt,ss_cold,ff_hot`, and
  `make bias-drift`, runs/bias_drift.csv): floor -110.7 (tt), -115.4 (ss_cold) and -107.4 dBc
  (ff_hot) after 10 ns; im3_sweep prints tt's slope (below).
- The slow feeds need the bias brought up quickly after power-up: feed_bypass (next notes).

## A slow gate feed left the function bench reading an unsettled circuit (R13)
- What failed: with 250 kohm feeds and no bypass the function bench read 8.2 dB and 5.1 mA at tt
  (tone at 1.5 us), against the settled circuit's 14.5 dB and 11.7 mA (scratch copy, extracted);
  the review's copy with Rb3 alone slow read 17.3 dB and 16.9 mA at 1 us and passed function_tt.
- Fix: feed_bypass, a leaf of its own. beta_ref's new output itim (1/16 of I_REF, zero until the
  reference runs) charges a 1.5 pF MIM; two inverters hold pass gates across Rb1 and Rb3 closed
  until it crosses the first's threshold, then hold them open with their gates at the far rails.
  The function bench now also runs the settled circuit (operating point and .ac at the same code)
  and prints the differences; rows function_gain_settled (within 0.5 dB) and
  function_idd_settled (within 5 %) hold them at every corner.

## A mid-rail switch at 1.08 V and -40 C has a dead zone
- What failed: with a 2 um NMOS across Rb3 the function bench read 14.74 dB and 8.33 mA at
  ss_cold against 13.49 dB and 7.50 mA settled (+1.25 dB, +11 %): as g1 rose 0.7 V, Cc lifted g3
  to 0.59 V, 0.10 V above vaux, and the NMOS (gate 1.07 V, body at VSS) was off.
- Cause: at ss, 1.08 V and -40 C a 1 um NMOS-plus-PMOS pair reads 70 to 180 kohm between 0.5 and
  0.55 V (a DC sweep of the pair, scratch bench): neither device has drive at mid-rail.
- Fix: a pass gate of 20 um each on g3; it carries Cc's charge (about 1.3 pC) while g1 rises.
  Cost: its junctions on g3 took 0.12 dB of gain (ss_cold, -40 C, 13.49 to 13.36 dB) and 0.09 dB
  of NF at ss_cold and 85 C (3.25 to 3.34 dB); both rows keep their margins.

## The bypass opened before vg1 had settled at ff_hot
- What failed: with a 0.8 pF timer (tone at 1 us) the bypass opened 0.44 us after the ramp's start
  at ff_hot, 0.54 at tt and 0.75 at ss_cold (startup bench, bypass_open_us), while vg1 still rose
  about 10 mV at ff_hot (0.750 V at 0.5 us, 0.755 at 1 us); g1 then followed through 250 kohm
  and the function bench read -3.4 % of idd there.
- Cause: the timer runs on I_REF, which spreads 12.9 to 30.3 uA over the corners, while the bias
  chain's own settling hardly does.
- Fix: the timer's MIM 1.5 pF (opening 0.57 to 1.09 us, startup bench) and the function bench's tone at 1.5 us
  (it was 1 us). Result (extracted, function at the three corners): idd within 0.44 %, gain
  within -0.35 dB (ss_cold), -0.14 dB (tt) and +0.04 dB (ff_hot) of the settled circuit; the
  residual is the transient's integration at a 10 ps step, as before the change (13.12 dB
  against about 13.4 dB at ss_cold in the landed circuit).

## The model's goal missed once the floor fell (three attempts)
- What failed: with the floor at -110 dBc, tt's two-tone figure at code 10 moved from 13.30 to
  14.33 dBm; the model (cubic Volterra, the small-signal limit) reads 12.05 dBm, so
  model_iip3_error_db is 2.28 dB against its goal of 2.
- Cause: the transistors' IIP3 at code 10 depends on the tone power: 12.06, 14.33 and 9.95 dBm at
  -30, -25 and -20 dBm (im3_sweep, extracted): the model's cubic limit agrees with the -30 dBm
  figure to 0.01 dB, and -25 dBm is the transistors' sweet spot, where the fifth order partly
  cancels the third (R10). The model must then get the phase of a residual that is a few % of
  its largest term (DR-13).
- Attempt 1 (scratch, `signoff sim ... model --corner tt`, extracted): each element's own fifth
  order (20 and 30 ordered tuples of the tones at 2 f1 - f2) added to the IM3 phasor at -25 dBm:
  11.29 dBm (11.82 at -30, 9.73 at -20). The fifth order adds to the residual where the
  transistors' cancels it.
- Attempt 2 (the same run): the whole fitted series summed at the tone power by the harmonic
  iteration that the trim's slope uses (model/harmonic.py): 10.68 dBm at -25 dBm (11.64, 8.64).
- Attempt 3 (scratch): M3 fitted over +-120 mV of vgs (was +-60 mV) to degree 7, so the fit spans
  the two-tone swing: cubic limit 11.72 dBm, summed series 11.33 dBm at -25 dBm (11.60, 11.11).
- None reaches 2 dB; the attempts are not kept in the product. The goal stands in signoff/pending
  with its figure. Left: the DC and difference-frequency bias shift, which the harmonic iteration
  sets to zero at DC.

## The fourth attempt: the fits missed charges and controls, not an order
- Decomposition (`make im3-orders`, runs/im3_orders.csv, extracted, tt): each IM3 phasor, turned
  by the output tones' phases, fitted over seven powers from -35 to -20 dBm as c3 A^3 + c5 A^5 +
  c7 A^7. At code 10 the transistors' A^3 term alone gives 11.32 and 11.92 dBm (low and high
  side), not the -30 dBm figure of 12.06: at -30 dBm the fifth order already lifts it. Their
  fifth order is 0.51 and 0.73 of the third at -25 dBm, at -174 and 143 degrees to it. The model
  as landed gave 12.34 and 12.05 dBm, and a fifth order of the right size 80 degrees off (95
  and 69 degrees). Per code the transistors' c3 moved 1.3 to 1.4 times as far as the model's,
  and at code 0 the model's A^3 term was 0.77 dB too small at the transistors' angle.
- The tries, one change at a time (model_orders at codes 8 to 12 and seven powers, tt,
  extracted; each against the model before it):
  - The DC line: the transistors' own DC shift inside the window (runs/bias_drift.csv: M3's
    vgs -114 uV, M1's -75 uV, mid -330 uV, the follower's vgs -425 uV) put into the fits moves
    the cubic figure by 0.05 dB at code 10 and 0.12 dB at code 12. Dropped.
  - M3's channel in vds (its drain at mid): DIBL, with vds near opposite vgs at RF, takes about
    20 % off M3's net third order. Kept.
  - The follower in vbs (its bulk at VSS, RFOUT swinging): code 0 from 4.77 to 3.90 dBm against
    the transistors' 3.82. The DC sweep had folded the body effect into vgs along its own DC
    line, where the cubic terms nearly cancel. Kept.
  - The charges at d (the follower's gate in vgs and vbs, M2's drain in v(d)): a code-independent
    c3 of about a quarter of code 10's. Kept.
  - The charge at RFOUT (the follower's source junction): 40 dB below the residual. Dropped.
  - M3's terminal charges: the gate charge had been fitted from two drives, gate and source, and
    returned to the substrate. The source drive also moves vds, so the drain's coupling fell into
    the fit (an imaginary residue of 88 fF in 571 fF), and the gate capacitance's rise over
    +-60 mV read 126 fF where it is 54 fF. A drive in M3's drain (VPRM3D) reads vds apart (residue
    under 0.4 fF), and the source's and the drain's charges get meters and elements of their
    own: the channel's share of the gate charge leaves through S and mid, not the substrate.
    With the two channel controls above, the A^3 term at codes 8 to 12 falls within 0.3 to 0.7 dB
    and 4 to 11 degrees of the transistors'. Kept.
  - M3 over its whole swing (+-97 mV at -25 dBm): its channel swept over +-120 mV to degree 8
    and its charges over +-120 mV to degree 6, the terms to third order fitted over the middle
    +-60 mV, which resolves them best. The fifth order's angle comes within 25 to 40 degrees.
    Kept (M3's channel alone over its swing had moved the fifth order by 0.04).
  - Network lines up to 3 f2 in the harmonic iteration: 0.02 dB. Dropped.
  - M1's gate and source charges from three drives, the third a 0 V source in lna_main's mid pin
    (M1's drain has no meter of its own, since mid is M2's source too). Kept.
- Result: the model's figure is now the Volterra series summed at -25 dBm a tone, as two_tone
  reads the transistors, with the cubic limit printed beside it. At code 10 it reads 12.82 dBm
  against 14.33 (1.51 dB, the goal met; `make im3-orders`, runs/im3_orders.csv, extracted); at
  codes 8 to 12, 8.48, 11.26, 12.82, 11.11 and 9.35 dBm against 7.92, 10.19, 14.33, 12.11 and
  9.93, and at code 0 3.53 against 3.82. Before the last change below (mid swept over +-60 mV,
  vds to degree 8) it read 12.74 dBm, and fitted to degrees one above and below those kept
  12.71 to 13.15 dBm.
- Cost: a code's block simulations take about 23 s on one thread (they took about 8 s). Kept,
  the thousand analyses' plots held 3.4 GB a code, and eight mismatch samples side by side ran
  out of memory (ngspice killed at tt, sample 5): each plot is now destroyed once written.
- At ss_cold_bcs, code 0 (M3 off), the first point of one of M3's sweeps with the cascode gate
  60 mV up fell back to the transient operating point, and `make trim` left that crossing out.
  The cascode gate's sweep for M3's vds now spans +-40 mV (mid swings about 20 mV a tone at
  -25 dBm) with vds in M3's fit to its square (with higher powers the narrower sweep let the
  series at -25 dBm run away to 8.85 dBm at code 10), and the charge grids run their last knob
  forwards and backwards in turn, so that each operating point starts one step from the last.

## The tone after a wake-up read low at a coarse step
- What failed: pd_cycle's first cut stepped at up to 2 ns before the tone and forced 10 ps steps
  after it with a pulse source's corners as breakpoints. ngspice stepped over them (13 ps on
  average, 27 ps at most), and gear's damping read 13.20 dB against the settled circuit's
  13.66 dB at tt (schematic).
- Fix: a 20 GHz sine across an isolated 1 pF from the tone's start (benches/rf.py, pacer) holds
  the truncation error's step near 2 ps without breakpoints: 13.657 against 13.659 dB. Two tones
  after a wake-up need 30 GHz at the two-tone bench's tighter tolerances, where 20 GHz left
  2.3 ps steps in the window; that bench fails a window with a step over 2 ps.
- The function bench keeps its fixed 10 ps step (-0.14 dB at tt against the settled circuit);
  it was not rerun with the pacer.

## The ramp with pd low outlasted its run at ss_cold
- What failed: the record of a 20 us ramp with pd low throughout ran 5 us past VDD's arrival,
  like the wake-up cases, and at ss_cold M1's current was still outside its bound at the end
  (g1 0.734 V against 0.778 V settled), so the bench failed rather than read a time.
- Cause: the bypass opens partway up the ramp (DR-21) and g1 then settles through Rb1 and Cb
  with a time constant near 7 us.
- Fix: the record runs 60 us past VDD's arrival: 9.4 us at tt, 23.4 us at ss_cold and 1.2 us at
  ff_hot to the bounds (runs/ramp_pd_low.log). The power-up sequence holds pd high until VDD is
  within its range, and the sequenced ramp wakes within 0.95 us at every corner.

## sf_buf's sink switch lowered the supply current
- What failed: sf_buf's netlist called its sink 160 ohm with the switch, but the rppd alone is
  159 ohm at tt and the 120 um switch adds 6 ohm, so the follower's current fell about 3 % and
  the supply row went from 11.91 to 11.80 mA (sign-off runs before and after, extracted).
- Fix: none to the circuit. Every row keeps its margin, RFOUT's level is 0.437 V at ss_cold, and
  the switch's 15 mV there is inside the follower's room (im3_sweep prints RFOUT's swing with the
  switch in). The comment now gives both figures.
- With the power-down devices tt's two-tone IIP3 at code 10 moved from 14.33 to 14.15 dBm and
  the model's from 12.82 to 12.65 dBm (same sign-off runs); near the MDS null a few tenths of a
  dB follow any small change of bias, and the code table is unchanged (trim_table met).

## What the drawn sf_buf, beta_ref and feed_bypass changed
- Runs at tt: `signoff sim signoff/rosds.toml small_signal two_tone --corner tt` on the tree with
  four leaves drawn (before) and with seven (after), same day, code 10 both.

| figure at tt | four leaves drawn | seven leaves drawn |
|---|---|---|
| gain at 2.44 GHz, 27 C | 14.302 dB | 14.297 dB |
| S11 worst in band, -40 to 85 C | -17.52 dB | -16.85 dB |
| NF at 2.44 GHz, 85 C | 3.046 dB | 3.022 dB |
| two-tone IIP3, -25 dBm a tone | 14.15 dBm | 10.67 dBm |
| IIP3 of 8 mismatch samples, least | 9.88 dBm | 8.33 dBm |
| the tank's peak, gain into 150 fF, 27 C | 2.430 GHz | 2.450 GHz |

- The tank's peak (an .ac sweep of small_signal's own deck, 1.9 to 2.9 GHz in 5 MHz steps) moved
  up by 20 MHz: the folded follower with its wiring (in to VSS 27.6 fF, to VDD 12.7 fF) loads d
  with 235 fF against its schematic's 271 fF (bench sf_buf_gain's input capacitance); the top's
  20 fF estimate on d stays, as the wiring between leaves is not drawn. Lg and the tank
  MIM stay: 2.45 GHz is 0.4% from the band centre, and 90 fF more on d (what the per-finger form
  of the follower would add, below) moves the peak to 2.405 GHz and the gain at 2.44 GHz by
  -0.04 dB (the same deck).
- What failed: tt's two-tone IIP3 at code 10 fell from 14.15 to 10.67 dBm. Each new leaf put back
  to its schematic in turn (`signoff sim` of a configuration without its [[cell]] entry, two_tone
  at tt): sf_buf 14.23 dBm, beta_ref 10.68, feed_bypass 10.62. Cause: the drawn follower's out
  carries 96 fF to VDD and 19 fF to VSS (its source and drain stripes of 225 fingers and the
  straps over them; the share of each was not split), 77% on top of the mixer's 150 fF; the
  schematic follower with 115 fF more on RFOUT reads 11.47 dBm (a copy of the tree, two_tone at
  tt). Near the MDS null the follower's own third order, which M3 does not cancel, grows with the
  current it drives into its load: runs/im5_nodes.csv (make im5-nodes, seven leaves extracted),
  -20 dBm a tone at tt's code 10, reads IM3 at -59.6 and -65.8 dBc at d and at -55.0 and
  -53.9 dBc at RFOUT. Every row keeps its limit, and the datasheet's tt figure is the drawn one.
  Not done: a follower layout with less of out facing VDD; every record in runs/ would be
  made again on it.
- Over the corners (sign-off runs of 2026-12-24 and 2026-12-25, four and seven leaves drawn):
  worst gain 13.28 and 13.26 dB, NF 3.35 and 3.35 dB, S11 -16.0 and -15.6 dB, mu 1.40 and 1.44,
  supply current 11.80 and 11.79 mA; worst IIP3 3.33 dBm at ss_cold's code 9 and 1.91 dBm at its
  new code 5.
- The trim search reads M3's DC current, which the drawn leaves left where it was (`make trim`
  with the old rule: tt 10, ss_cold 9, ff_hot 10 as before). The rule itself had to move, for
  ss_cold's slope (below, "The trim target follows temperature").

## Gate capacitance by netlist form (sf_buf)
- What was seen: the follower's input capacitance at 2.44 GHz (bench sf_buf_gain) is 271 fF on the
  schematic, 235 fF on the folded extraction with its wiring and 345 fF on Magic's netlist of one
  device a finger with the same wiring.
- Cause: the kit's model card divides the outer fringe capacitance by the finger count (cfrw is
  2e-16/ng), so one device of 225 fingers carries one finger's fringe and 225 devices of one
  finger carry it 225 times. With equal widths and junction areas, a 450 um device's drain-side
  capacitance is 234 fF as one device of 225 fingers and 325 fF as 225 devices (tt, 2.44 GHz, gate
  and drain at 1.2 V, source at 0.6 V, one deck with both forms).
- Fix: none. The folded netlist keeps the kit's form of the schematic (DR-14); the gate to contact
  fringe that a full extraction would add lies between the two. Its weight on the tank is above:
  90 fF on d costs 0.04 dB at 2.44 GHz. lna_main's and lna_aux's folded netlists carry the same
  form; their gates sit in the input match, which small_signal reads on the extraction.

## The model's operating points at ss_cold's code 0 with feed_bypass drawn
- What failed: `make trim` stopped at ss_cold (and at the crossing ss_cold_bcs): the model's decks
  of code 0 fell back to the transient operating point in every try (all nodesets, the top's nets,
  none), in the sweeps of M3's gate below its operating point.
- Cause: at code 0 vaux is held by picoamperes (M3r's diode with the DAC off; 85 mV at ss_cold),
  and g3 follows it through 250 kohm. feed_bypass's extraction is the schematic's devices with
  the same junction areas; in DC it differs only in the order of its devices and nodes. With it
  drawn the ill-conditioned node tipped the solver: the deck with feed_bypass's schematic
  converged, the drawn one fell back six times.
- Fix: the model's last try adds 10 pS from every node to ground (ngspice's rshunt 1e11) and no
  nodesets: all 20 sweeps of M3 at ss_cold's code 0 converged directly. 10 pS moves g3 by about
  1 uV through Rb3; 1e12 and 1e13 still fell back three times. The try with neither is gone.

## The follower's own IM3 did not come down by 6 dB (R20, DR-22, DR-23)
- Bench: sf_buf_tones (`make follower-tones`), sf_buf alone on its extraction with two tones at
  d's -20 dBm level (213, 187 and 210 mV a tone at tt, ss_cold and ff_hot) from the drain tank
  into 150 fF. The follower before the redesign (450/0.13 um, 16 um rppd sink) read IM3 of
  -53.0, -46.3 and -56.9 dBc (runs/sf_buf_twotone_before.csv). The aim was 6 dB off at tt and
  3 dB at ss_cold.
- Cause: with a resistive sink the current swing that the follower delivers is v/R + jwCv, and
  v/R over the bias current is v over out's DC level whatever R is. More current through a lower
  R therefore buys nothing at tt. The bounds on the same bench (runs/sf_buf_attempts.csv,
  schematic with the extracted wiring) show it. With no wiring at all the follower reads -57.2
  and -51.2 dBc, and with an ideal sink of the same current it reads -60.4 and -61.4 dBc.
- Tried (three recorded attempts, same file): out's vdd straps taken off (-54.7 and -48.2 dBc), a
  wider follower (700 and 900 um, worse, because the product made in Cgs at in grows with width),
  a 0.15 um channel (1.1 dB better at ss_cold, 3 dB worse at ff_hot) and a drain bootstrapped
  by a second device (triode, -41.9 dBc at tt, since the drain has only the difference of two
  Vgs near weak inversion). A 400/1 um NMOS sink moved its current by -17 and +14% over RFOUT's
  swing at ss_cold (the plan allows 5%), and beside a 10 um rppd read -40.5 dBc.
- Kept: 450/0.15 um with a 20 um rppd sink (127 ohm at tt) and out's vdd straps taken off.
  Drawn and extracted it reads -53.2, -49.2 and -53.8 dBc (runs/sf_buf_twotone_after.csv), 0.2 dB
  better at tt, 2.9 dB at ss_cold and 3.1 dB worse at ff_hot. The follower draws 4.68 mA at tt
  (3.77 before) and the supply at code 15 is 12.66 mA there. Its Vgs plus the switch's drop is
  0.646 V at ss_cold, inside the 0.66 V of DR-12. The aim stays on the pending list
  (sf_buf_im3_aim). Only a sink that holds its current over the swing reaches it, and no
  transistor sink does at 1.08 V.
- Out's wiring went from 96 fF to vdd and 19 fF to vss to 70 and 26 fF (Magic's extraction,
  runs/sf_buf_out_caps.txt). The 47 fF that is left to vdd lies between the kit's own Metal1 on
  the source and drain stripes of the fingers, so no strap can move it.

## RFOUT floated high in power-down (DR-26)
- What was seen: with the sink open RFOUT rose to 1.04 V at tt, 0.78 V at ss_cold (still rising
  after 100 us) and 1.17 V at ff_hot (power_down bench, extracted), not the 0.7 to 0.9 V of the
  estimate.
- Fix: a 1/0.13 um PMOS on pdb from vdd to out holds RFOUT at VDD in power-down. It adds about
  1 fF at out. A pull-down would draw current through the follower, whose gate stays at VDD
  through Ld. The mixer must tolerate VDD at its gate, or be off, while pd is high.

## A 100 us power-down needed a paced step
- What failed: the long power-down case lets the step grow to 100 ns while pd is high. With a
  25 MHz pacer from 0.2 us before pd falls, gear's steps after the fall reached 2.97 ns, over the
  wake-up cases' 2 ns (its steps average about a fortieth of the pacer's period and peak near a
  thirteenth).
- Fix: a 50 MHz pacer, whose largest step after the fall is 1.6 ns. The bench fails a run whose
  step after the fall exceeds 2 ns. Halving every step moved the long case's wake-up from 0.3751
  to 0.3738 us at tt.

## The trim rule from DC sweeps (R19, DR-24)
- What failed: the current target, 0.44 mA at 27 C times (T / 300 K)^6, was a fit through two
  corners' two-tone results. It tabled ff_hot and every fast-hot crossing at code 15, where MDS
  lost 1.6 dB against code 0 at ff_hot (R19). A first DC rule, the first code whose M3 g3 lies
  within 3% of its largest over the span, tabled ss_cold at 13 and ff_hot at 6. On the new
  follower's record those read slopes of 3.876 and 3.830, so both would fail im3_slope.
- What the DC figures show (bench trim, the model's DC sweeps of M1 and M3 at each code,
  extracted): M1's g1 to g3 move under 3% over the codes. M3's g3 rises over the whole span at tt
  and ss_cold (0.557 and 0.648 A/V^3 at codes 10 and 8). At ff_hot it peaks at code 8 (0.492)
  and falls after it. No figure of M3 alone (its g3 against its plateau, or its inversion level
  g3 I^2 / g1^3) orders the three corners as the record does. The cubic codes lie at weaker
  inversion at ss_cold than at tt, and at ff_hot only past M3's g3 peak.
- Rule (trim/search.py): the main stage's third order is M1's g3 less the g2 term that its
  degeneration rebuilds at 2w, |e1| = |g3 - 2 g2^2 / (3 g1)|. That is the MDS expression with
  the source network short at the tones' difference and well above 1/g1 at their sum. The rule
  takes the first code whose M3 g3 reaches 3.45 |e1|, and not before the first code past M3's g3
  peak where that peak lies inside the span. On the rising flank M3's g4 is positive, so its g3
  follows its own gate swing. At ff_hot codes 1 to 8 read slopes of 0.63 to 3.83 there, with the
  null at code 5 (10.18 dBm, slope 2.25), while codes 9 to 15 are cubic.
- The constant 3.45 stands for the gates' drive ratio and phases, which the DC figures do not
  hold. At 2.44 GHz M3's vgs swings 1.9 times M1's (an .ac run of the extracted circuit at tt,
  codes 9 and 10, from a scratch copy of the trim bench's deck), so it is no bare cube of a
  drive ratio. It was set once, on the schematic at tt, where mds_benefit takes its code. The
  ratio reads 3.43 at code 9 and 3.48 at code 10 there (bench mds_benefit of the sign-off run of
  2026-12-25), the same to two decimals on the extracted leaves (bench trim). Code 9 gives
  5.22 dB of benefit on the schematic against 7.47 at code 10 (signoff sim of mds_benefit at tt,
  2026-12-25, code 9 forced in a scratch copy of the bench). No other corner set it. At tt M3's
  g3 sits on its plateau and moves 1.5% a code, so the rule cannot resolve tt's one-code shift
  between the schematic and the drawn circuit (DR-24).
- Table (`make trim`): tt 10, ss_cold 8, ff_hot 9, ff_hot_wcs 12, ff_lowv_hot 7, ss_cold_bcs 6,
  ss_highv_cold 7, tt_ind_dc_tenth 9, tt_ind_dc_whole 10; no code at 0 or 15.
- Judged on the record (runs/trim_slopes.csv, `make trim-slopes` of 2026-12-25 on the new
  follower, extracted, -25 dBm):

| corner | code | IIP3, slope | code 0 | best cubic code | sweep's best | trim_near_best |
|---|---|---|---|---|---|---|
| tt | 10 | 11.49 dBm, 4.80 | 3.15 | 15 (5.50) | 9 (12.75) | met (within one of the best) |
| ss_cold | 8 | 3.07, 2.88 | 0.29 | 9 (3.55) | 15 (6.04, 4.09) | met |
| ff_hot | 9 | 5.06, 3.26 | 4.58 | 9 (5.06) | 5 (10.18, 2.25) | met |
| ff_hot_wcs | 12 | 6.30, 3.61 | 5.04 | 1 (4.33) | 8 (10.83) | missed |
| ff_lowv_hot | 7 | 5.26, 3.46 | 1.11 | 4 (4.66) | 6 (5.59) | missed |
| ss_cold_bcs | 6 | 2.58, 3.16 | -0.58 | 15 (3.82) | 11 (4.58) | missed (no code can meet it) |
| ss_highv_cold | 7 | 2.78, 2.39 | 2.29 | 1 (2.74) | 15 (9.42) | missed |
| tt_ind_dc_tenth | 9 | 10.04, 5.40 | 3.09 | 1 (3.65) | 10 (11.45) | missed |
| tt_ind_dc_whole | 10 | 9.76, 4.34 | 3.12 | 13 (6.10) | 9 (12.80) | missed |

- The three corners of the locked rows meet trim_near_best, and im3_slope holds at ss_cold and
  ff_hot. At four of the six crossings the only cubic codes near the optimum are 0 to 2, where
  M3 is all but off, or 13 to 15; near the MDS null the higher orders at -20 dBm bend the slope.
  At ff_lowv_hot the best cubic code, 4, lies three codes under the rule's 7, on the rising side
  of a shallow null (5.59 dBm at code 6). At ss_highv_cold the slope stays under 2.7 from code 2 to 14, while IIP3 climbs to 9.42 dBm at
  15. At ss_cold_bcs the best cubic code is 15, which no table may hold, and 14 is not cubic. The
  misses stand on the pending list with their codes. Meeting them would mean giving up the
  cancellation that the rule exists for.
- MDS's gain over code 0 (same record): tt +8.34, ss_cold +2.78, ff_hot +0.48 dB, and +0.49 to
  +6.95 dB at the crossings; it is positive at every corner and crossing. The worst corner's IIP3
  rose from 1.91 to 3.07 dBm. ss_cold's code 9 would gain 3.26 dB with a slope of 3.17, but a
  ratio high enough to take it moves tt to code 11.
- The DAC's step: the largest fall from a corner's best code to a neighbour is 2.99 dB at tt (9
  to 8), 1.66 at ff_hot and 0.19 at ss_cold, and 3.04 dB at tt_ind_dc_whole (9 to 10). That one
  crossing passes the plan's 3 dB a code. A finer step near the centre (M3r's ratio, or a fifth
  bit) is not built; it stands on the pending list.

## Sizing figures of the blocks
The reasons for the sizes, with the figures of the design runs that set them (schematic, first
cuts, each block's own bench), as the netlists' comments held them before the style pass; the
netlists now keep a one-line reason beside each device.

### beta_ref
- I_REF 20.05 uA at tt, 12.87 uA at ss, 1.08 V, -40 C, 30.31 uA at ff, 1.32 V, 85 C.
- Law: Vgs(MA) - Vgs(MB) = I R; strong inversion I = 2 (1 - 1/sqrt(4))^2 / (mu Cox (W/L)_A R^2).
- MA at 5 uA per square (moderate inversion); MCA leaves MA about 0.15 V of Vds; RC about
  7.8 kohm, R about 4.9 kohm; the self-biased cascode adds no branch and no second zero state.
- Residual PMOS CLM 6.6 %/V at tt, 8.0 %/V at ss, 6.3 %/V at ff; Vsg near 0.5 V leaves MCB
  0.2 V of drain room at 1.08 V.
- Start-up: MSP 1.1 uA at tt (0.84 ss, 1.33 ff), the only start-up current once running; MSS
  sinks up to 10 uA, x under 10 mV; MSI leaks 0.1 nA at tt, 8 nA at ff and 85 C (0.03 % of I_REF).

### bias_mirror
- M1's source 3.6 ohm above VSS (L1 + L2 at DC); RS1 116 ohm, 25 mV at 7 mA.
- Input diode W/L 12.5 at 20 uA, Vgs near 0.33 V; RIN about 7.3 kohm; MN0 keeps 0.15 V of drain.
- MND/MCD: 15 codes reach 96 uA, about 1.3 mA in M3, past the two-tone optimum at every corner;
  the cascode keeps dac4's reference off VDD and needs about 0.3 V.
- PMOS at L = 2 um lose about 6 %/V against 10 %/V at 1 um; 1.25 uA per square, Vsg near 0.5 V.
- MPC: vcas only 0.11 to 0.16 V below VDD, MPC not fully saturated: 112 uA at tt, 0.9 of its
  share at ss, which lowers vcas there and keeps M2's 0.1 V of drain room.
- M2's replica is four fingers (M2's density), so mr sits at mid: no DIBL error in the ratio.
- RY: I R 0.20 V at ss and -40 C, 0.41 V at ff and 85 C (first cut 2.79 kohm); now mid near
  0.4 V at tt, about 0.26 V at ss and -40 C, vcas 0.1 V below VDD there.

### dac4
- Unit |Vgs| 0.66 / 0.70 / 0.60 V, Vdsat 0.28 / 0.24 / 0.30 V (tt / ss, -40 C / ff, 85 C);
  iunit at 0.38 V at ss, room for bias_mirror's sink; at 2.5 x I_U the end-point INL is 0.02 LSB.
- Mismatch: A_VT 2.2 mV um, A_beta 0.33 % um; sigma(dI/I) 0.32 % at ss, 0.28 % at tt; the 7 -> 8
  step's sigma about 1.7 % of an LSB, the 0.5 LSB limit near 29 sigma away.
- Code 0: 15 pA at tt, 0.25 nA at ff and 85 C into iout; supply current code-independent,
  16 x I_U = 102 uA at tt.
- The on "o" switch works as a cascode: its mismatch moves the unit current negligibly.

### lna_main, lna_aux
- M1 gm near 48 mS at 7 mA; 2 um fingers keep each finger's gate resistance low.
- M2's Vgs 0.66 V at 7.5 mA at tt; 1/gm2 near 15 ohm at mid.
- M3 near 0.45 mA (0.7 uA/um) at its best trim; M3r's ratio holds whatever L2's DC drop.

### feed_bypass
- Timer: itim is I_REF / 16 (1.25 uA at tt, 0.80 at ss_cold, 1.89 at ff_hot); the 1.5 pF MIM
  crosses the first inverter's threshold 0.57 to 1.09 us after a 200 ns ramp's start (startup bench).
- First inverter at L = 1 um: its input rises at about 1 V/us, so its crossing current stays
  near a uA; the second sharpens the edge and drives the PMOS halves.
- g1's pass gate (2 um NMOS, 4 um PMOS): g1 near 0.75 V, where the PMOS has drive; a few kohm
  with Cb's 10 pF. g3's pass gate 20 um each: the dead zone at 1.08 V, -40 C (above).
- Off, every switch has its gate at the far rail: no static current; their leakage times
  250 kohm is under 0.1 mV at ff_hot (g1 sits 27 uV below vg1 at tt from M1's gate leakage).

### Power-down devices
- Supply current 2 us after pd rises from the running state: 19 nA at tt, 6 nA at ss_cold,
  0.68 uA at ff_hot (sign-off run, extracted). DR-17's estimate without the rail pulls was
  about 1.5 uA at tt; vaux decays through M3r and needed no switch of its own.
- beta_ref: MSP's gate on pd (1.1 uA at tt otherwise, DR-16); x, pg and ng held at their off
  rails by 0.5 to 2 um switches; the pd inverter (2 um PMOS, 1 um NMOS) drives only gates,
  sf_buf's switch the largest.
- bias_mirror: six switches of 1 to 4 um at L = 0.13 um that only hold nodes; the widest, on
  vg1, also takes g1 and Cb's 10 pF through feed_bypass's pass gate, g1 under 2 mV 50 ns after
  pd rises (power_down's pulse at tt). g3 then sits 63 mV below VSS, Cc's share of g1's fall
  held by the closed pass gates, too little for a junction to conduct.
- feed_bypass: a 1 um NMOS across the 1.5 pF timer MIM empties it in a few ns (by hand, 1.8 pC
  at about 0.5 mA).
- sf_buf: the sink switch 120 um at L = 0.13 um, 6 ohm, 15 mV at ss_cold's 2.4 mA, 27 mV at
  ff_hot's 5.0 mA; in the sink, gated by pdb, it leaves the follower's drain on VDD (DR-18).

### rosds, ind_q8
- Cb 6.5 ohm at 2.44 GHz, so Lg stays small (DR-1); Ccas 13 ohm at 2.44 GHz.
- Ld's parallel loss 245 ohm; with Rld the load is near 155 ohm; a +-10 % MIM corner costs
  under 1 dB of gain.
- ind_q8: drawn on-chip inductors are "later" in the specification; the kit has no inductor
  model for ngspice; a crossing sets dcfrac 0.1 and 1 (DR-15).
