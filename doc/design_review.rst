Design review findings
======================

Findings R1 to R31 come from the architecture's design review, held before any design work, and from its reviews of the synthesis plan, the toggle path and the latch. A second reading of the plan added three cases (S1 to S3). R32 and R36 come from the review of the third turn's changes, and T1 to T7 from the review of main at 5d8be9c that preceded it. T8 comes from a power-up run of the extracted latch, and T9 from runs of the clocked models in Icarus Verilog's -g2012 mode. S1 to S3 were found by reading. S1 is built with aglay_dand2_1, and S2 and S3 have not been simulated yet, because the cells they concern are not built. Each row gives the failing case, its severity, the fix taken and the test or run that covers it. A row whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Rules such as NW.d, Cnt.f, M1.d and V1.c1 are checked only by sg13g2_maximal.drc, which writes the value into the rule's text, so a table that accepts only drc_rules['KEY'] reads stopped every build.
     - high
     - aglay.rules also accepts a key whose number in the extra rules' text equals the JSON value, and stops on a mismatch.
     - tests/test_rules.py: one key each way, a key in neither, NW_d at 0.32, a missing file and a garbled value.
   * - R2
     - NW.e was cited where NW.d applies, and N active up to 1.31 um left 0.29 um to the NWell edge. Drain straps came within 0.17 um of the rails.
     - high
     - N active 0.31 to 1.29 um, P active 1.96 to 3.05 um (1.94 to 3.06 um since R21), NWell and pSD edges at 1.625 um. aglay.template computes each gap from the rule table. The assembler ends each source and drain strap Cnt.c inside the active, which leaves 0.23 um to the rails.
     - tests/test_template.py moves each gap one grid step of the rule table short, which must fail with its row named in the check's one error, and to exactly its limit, which must pass; a gap 1 nm short fails, a float rounding error does not, and a garbled (nan) template value fails. `signoff run --only drc,abutment` on the first cells.
   * - R3
     - The core sign-off run used all 13 cells, six of which have no layout on a clean clone.
     - high
     - The core variant lists the first-release cells and reads build/lib/core_CORNER.lib.
     - The core `signoff` run in CI on a clean clone.
   * - R4
     - Power on Metal2 over the rows blocks the only pin-access layer.
     - high
     - No Metal2 power over the rows. block/flow.tcl feeds the Metal1 follow-pins from a TopMetal1 and TopMetal2 ring at the row ends and from TopMetal1 straps through via stacks on the rails.
     - The `signoff` routed check (DRC and LVS) of the core block in both runs. The toggle block is not built yet.
   * - R5
     - The defect analyser judged edges, so a 1 ohm dynamic-node short was never detected and every search was undecided.
     - high
     - Levels sampled at the end of each phase, a decade scan with bracket and monotonicity checks, and a bridge evaluation of twelve delays.
     - Not built yet (listed in signoff/pending).
   * - R6
     - In the AND2 stack, gate A lies between the dyn and stack crossings, which leave no room for its pad.
     - high
     - The placer spreads the contact columns by pad + crossing + 2 M1.b less the gate pitch, 0.27 um, not the 0.29 um first estimated. Two pads between crossings one gate apart need 0.20 um more, which the placer also counts.
     - tests/test_place.py on the AND2 and OR3 stacks, and on aglay_dand2_1 as built, whose A pad keeps M1.b from the dyn and stack crossings. drc and lvs of aglay_dand2_1 in both `signoff` runs and of synth_dand2 and synth_dor3 in the suite.
   * - R7
     - Vt by maximum transconductance is about 0.55 V, so 2.25 Vt lies above the 1.2 V point.
     - medium
     - The low point is 2.0 Vt, taken at each temperature, and must lie 5 % below nominal.
     - Not built yet (listed in signoff/pending).
   * - R8
     - A tap with its diffusion under the rails breaks Act.b, pSD.d and pSD.j against the flipped row.
     - medium
     - aglay_tap keeps both ties and the ptap implant inside the cell, the implant pSD.b/2 from each side so that taps abut, and joins them to the rails on Metal1.
     - `signoff` abutment (every flip) and drc of aglay_tap, and the routed check of the core block, whose taps meet the flipped rows. The toggle block is not built yet.
   * - R9
     - OR3 arcs with side inputs at 1 have no edge, and a DC point with CLK at 1 leaves a domino node half way.
     - medium
     - Side inputs at their non-controlling value, domino arcs as transients from a precharged state.
     - tests/test_characterise.py: the AND2's arcs from the cell table's function, each starting with CLK at 0 and the evaluated ones with CLK rising first, the OR3's single-input clock sides, and no deck with CLK at 1 at its DC point. The `signoff` arcs check re-simulates aglay_dand2_1 at both corners.
   * - R10
     - A plain DC sweep cannot agree with a timed search within 20 %.
     - medium
     - The search is repeated with a fifty-delay evaluation phase and compared with a DC sweep from the precharged state, within 10 %.
     - Not built yet (listed in signoff/pending).
   * - R11
     - A keeper-penalty bound of 1.5 passes a ratio taken the wrong way round.
     - medium
     - The extra delay must be positive and within a factor of 2 of a hand estimate.
     - Not built yet (listed in signoff/pending).
   * - R12
     - A 10 ps step was within 0.8 ps of a 1 ps step for a kit latch, too coarse against 2 ps.
     - medium
     - The 2 ps step is checked by a printed comparison with a 1 ps run at three points ((0,0), (1,1) and (3,3)) of every delay, slew and energy table. Delay and slew must agree within 1 % or 0.5 ps. Energy must agree within 1 % or 1 % of C VDD^2/2 at the smallest table load (3.6 aJ at 1.2 V), because a power tool adds C VDD^2/2 to each edge.
     - The comparison printed by every characterisation run, and tests/test_characterise.py. In the CI run of 8a4f155 the closest row was the typical fall_power of aglay_inv_1 at (0,0), 4.615 aJ apart against a limit of 4.616 aJ.
   * - R13
     - The technology LEF's Metal2 offset of 0 puts tracks on cell edges.
     - medium
     - block/tracks.tcl takes every track from the technology LEF as OpenROAD read it, but puts Metal1 to Metal5 at the template's Metal2 offset of 0.24 um in x, and stops unless the core origin puts the cells' pins on the tracks.
     - tests/test_block.py runs these procedures in OpenROAD on the kit's LEF, on copies one grid step off, and on core origins one grid step off in x and y. The `signoff` routed check of the core block in both runs. The toggle block is not built yet.
   * - R14
     - A tapless cell alone fails LU.b, so lone-cell DRC cannot confirm the template.
     - low
     - The template is confirmed by `signoff run --only drc,abutment`, which places tapless cells between taps.
     - The same run, which passed for aglay_inv_1, aglay_tap and both fill cells in both `signoff` runs of `.ci/run` on a clean clone of 8a4f155.
   * - R15
     - A slot with two different gates (GATE on the N device and GATE_B on the P device of a transmission gate) cannot hold both pads over itself. The N pad's contact must start Cnt.e above the N active and the P gate's stub must reach Gat.c below the P active, which leaves 0.12 um against Gat.b of 0.18 um. Each pad must sit beside the other gate's stub, which with crossings on both sides needs about 1.47 um between the columns.
     - high
     - A split slot has two heads in the placement system (aglay.place.Geometry), the N head on the left and the P head on the right, each with its contact Gat.a/2 + Gat.b + Cnt.a/2 + Cnt.d (0.395 um) from the gate and its pad on track 4. Both heads take part in the Gat.b and M1.b constraints of their neighbours and crossings, so a transmission gate between two crossings comes out 1.47 um between its columns. The assembler splits the poly in the channel (aglay.layout.Assembly.split_gate): the N stub rises to a bridge under its head, the P stub falls to a bridge Gat.d below the P active, and the stubs keep Gat.b apart. The placer offers split slots where an alignment of the two bands' own orders saves a break or two empty places.
     - tests/test_split.py: a transmission gate between crossings at 1.47 um against 0.82 um for a shared gate, a clocked inverter with a crossing on one side and with none, a held head on a Metal2 track, the split poly measured for Gat.b, Gat.a, Gat.d, Cnt.e and Cnt.d, the stubs by hand, and the channel exactly wide enough and one grid step too narrow. tests/test_place.py: the split pairings of a clocked-inverter latch and a transmission-gate mux, and none in any static suite netlist. drc, lvs and abutment of the suite's synth_clkinv, synth_mux2_tg, synth_dlat and synth_dand2 in `make suite`.
   * - R16
     - An input pad between two crossings has 0.26 um of free Metal1 and a Via1 landing needs 0.21 um, so a Metal2 track must lie within 0.025 um of the gate, and about one gate position in ten qualifies. A routing failure also stopped the cell instead of trying the next candidate.
     - high
     - For each input net, the first of its gate pads whose range in the constraint system holds a Metal2 track is pinned with its centre on that track, before the gates are centred in the row (aglay.place.Geometry.hold). Pads are 0.30 by 0.30 um, so a pad on a track covers the pin's Via1 landing. Each order is also offered with its pads where they pack and the pin reached by a routed Metal1 wire, first where that saves a site. A candidate whose pads reach no track, even 2 sites wider, or whose routing fails, is dropped and the next tried, up to 8 orders in both variants (aglay.place.choose).
     - tests/test_place.py: a held pad with its contact pinned beside and on a track, two held pads of a NAND2, a first candidate whose pad reaches no track followed by one that places, an infeasible first candidate, every candidate infeasible, and a candidate that fails in routing. The pin-access check of every build on aglay_inv_1 and the suite cells in `make suite`. aglay_dand2_1 is not built yet.
   * - R17
     - The lowest-clock test held every input at its non-controlling value, which for the AND2 is A = B = 1, so the cell evaluated at once and the test failed by construction.
     - high
     - The hold-off test holds the stack off (A = 0, B = 1 and A = 1, B = 0) for 1 us after CLK rises, and Y must stay below 10 % of VDD at the slow corner and at 1.2 V and 125 C (aglay.keeper, specification row dand2_holdoff). The droop of dyn agrees with the stack's off-current over the keeper's conductance within a factor of 1.5, except at ss with A = 1, B = 0, where it is under 1 uV and lost in the simulator's tolerance.
     - tests/test_keeper.py: peaks just inside and past 10 % of VDD, the worst state in both orders, the schematic at both points, and a copy with no keeper and the A device four times as wide that fails at 1.2 V. The row dand2_holdoff in the full `signoff` run. The OR3's hold-off is not built yet.
   * - R18
     - A domino input setup judged by Y at the end of evaluation passes an edge at which Y passes about 0.5 V and returns to 0, a glitch that the next domino stage sees as a falling input.
     - medium
     - Setup and hold of domino inputs are bisected to 1 ps and judged by the peak of Y over the whole evaluation, which must stay below 10 % of VDD.
     - tests/test_characterise.py at ss on the schematic: the edge that the end-of-evaluation rule passes (-251 ps) peaks at 0.562 V and fails, the peak limit (-239 ps) passes and 1 ps past it fails, and the 10 % limit just inside and past.
   * - R19
     - A one-contact column on a series node (n1 of a NAND2) leaves a Metal1 island of 0.26 by 0.16 um (0.042 um2) against M1.d of 0.09 um2. Grown after routing, it blocks tracks that the router never saw.
     - medium
     - A shared column whose net is on exactly two single-finger ends of one row, with no gate and no port, gets no contact, and its gates sit Gat.b apart (aglay.place.series_nets). Every other diffusion contact is drawn with its Metal1 before routing and is a blockage to the other nets. A contact that no wire will join (its net has no other terminal) is drawn at M1.d before routing (aglay.layout.Assembly.islands); the others get their area from the wire that joins them, and M1.d is checked on the drawn shapes, so a candidate that leaves a piece under M1.d with no room to grow is dropped.
     - tests/test_place.py: the NAND2 series node without a contact, and with one when the node is a port. tests/test_layout.py: a lone contact grown to M1.d before routing, and the drawn-shape checks just inside and just past M1.b, M1.a and M2.d. drc of the suite's NAND2 and NAND3 in `make suite`. The AND2 stack is not built yet.
   * - R20
     - A hop from one site centre to the next cannot cross a column whose rail strap reaches tracks 5 and 6. A Via1 landing needs 0.365 um from the strap's centre on each side and the centres are 0.48 um apart, and no Via1 fits on track 7.
     - high
     - The wiring graph offers Metal2 on pin tracks 2 to 6 from a site centre to the next one and the one after, and the router chooses. Hops meet each other and the vertical Metal2 at site centres without a Via1, so Metal2 can pass above a strap with a Via1 only at its ends. Each hop ends at least Mn.b/2 inside the cell sides and meets M2.d. A pin's Metal2 column stays clear of the cell's Metal2 from its landing to the top or the bottom edge, which both routers hold as a guard; a landing that its own net closes is moved along the net's tree. Negotiation is run on every candidate before the exact model is asked, in rank order, for those left in conflict.
     - tests/test_wiring.py: Metal2 from 0.72 to 1.68 um past a strap at 1.2 um as one two-pitch hop or two one-pitch hops, and no route without hops; a hop end one grid step inside Mn.b/2 left out and one exactly at it kept; hop ends sized by the Via1 line end or by M2.d in both orders; the pin column open above, below, on neither side, and 0.205 against 0.21 um beside it. tests/test_route.py: the guard in both routers in both orders, a guard that cannot hold, and a landing closed by its own net. tests/test_hops.py: every Metal2 shape of a routed cell is an obstruction in its LEF. tests/test_build.py: the exact model only after negotiation fails on every candidate. The suite's synth_xor2 and synth_xor2_kitsize (9 sites, 2 Metal2 shapes) and synth_oai21_long and synth_oai21_kitsize pass drc, lvs and abutment in `make suite`.
   * - R21
     - A P active top at 3.09 um leaves poly along the band's top edge 0.16 um from the flipped row's end cap and 0.14 um from its strap, against Gat.b of 0.18 um. A lone cell and the template check pass, and only the flipped abutment fails.
     - high
     - P active 1.94 to 3.06 um. aglay.template.p_band computes both bounds from the rule table (pSD.i from the PFET gates to the top edge, and M1.b from the track 4 gate pad to the straps, which end Cnt.c inside the active). A 1.12 um PMOS stays one finger.
     - tests/test_template.py: both bounds from the rule table, the foot at 1.935 um and the top at 3.065 um each fail their row, and every row one grid step short and exactly met. The abutment check of `make suite`, which flips every suite cell against itself and the others. tests/test_place.py folds on the bands the build uses: a 1.12 um PMOS stays one finger, 2.24 um gives two of 1.12 um and 1.125 um gives 0.565 and 0.56 um.
   * - R22
     - Where spans nest, the wider finger's active ended 0.04 um from the narrower gate's end cap (Gat.d 0.07 um), and trimmed back, its contacts outside the narrow span kept only 0.04 um of Cnt.c.
     - medium
     - On a shared column each active reaches the column only over the y range that both spans share, and elsewhere stops Gat.d short of the other gate. The column's contacts lie inside both spans with Cnt.c. Two fingers whose spans share less than one contact both move to the channel edge of the band, where they nest, and a finger too narrow even there stops the candidate. A finger of 0.30 um or more sits on its band's contact track, because below 0.40 um its contact has its Metal1 end caps to the sides and needs only Cnt.c above and below, so a 0.30 um keeper leaves tracks 3 and 5 free.
     - tests/test_layout.py: P 0.30 beside 1.12 um, N 0.30 beside 0.98 um, fingers of 0.56 and 0.565 um, in both orders, with Gat.d and Cnt.c measured on the drawing; spans one grid step short of one contact, a finger 0.295 against 0.30 um and a contact pitch of 0.71 um. drc of the suite's synth_buf_keeper (a 0.30 um keeper beside a 1.12 um PMOS on one column) and synth_nand2_steps (devices of 1.125 and 1.13 um folded into fingers of 0.56 and 0.565 um that meet) in `make suite`.
   * - R23
     - Fingers placed as separate devices give k! equal orders, so aglay_inv_4 would have 576 copies of one layout, which can use up the candidate count before the other source and drain orientation is tried.
     - medium
     - Fingers of one device are interchangeable units of the order search and take their widths in index order, so each layout is tried once. Orders rank by breaks, then by the nets that must run along a band past a rail strap, then by sites.
     - tests/test_place.py: the four candidates of a four-finger inverter are distinct and hold all four orientations, the fingers of one device sit apart where that saves a break, a 20-device netlist gives 8 distinct candidates, and the ranking in both orders.
   * - R24
     - The plan listed the suite as a step of `make check` and also had .ci/run call `make suite`, so the suite would run twice, and the venv install with no pip cache was not in the budget.
     - medium
     - .ci/run calls `make check` only, which makes the venv as its first stage.
     - tests/test_makefile.py, and the stage times that `make check` prints in the run of `.ci/run` on two cores.
   * - R25
     - The hold-off check passes with no keeper at all (dyn droops 0.2 V at 1.2 V and 125 C in 1 us while Y stays under 5 mV), so it cannot size the keeper.
     - high
     - The keeper is sized against a noise floor: the level on A, with B at 1 and CLK high, that lifts Y to 10 % of VDD, measured on a 200 us ramp of A from a precharged state, must be at least 0.6 V at the slow corner and at 1.2 V and 125 C (specification row dand2_noise_floor). Within it the keeper gate with the least A to Y delay is 0.26 um at 0.30 um wide, the longest that meets the floor at 1.2 V and 125 C.
     - tests/test_keeper.py: floors just inside and past 0.6 V, a missing crossing, the schematic at both points, and a keeper one grid step longer and a copy with no keeper, both failing. The row dand2_noise_floor in the full `signoff` run.
   * - R28
     - The clock's shortest low phase is set by the launch latch's falling output, so a latch sized for its rising clock to Q alone could be slower falling than sg13g2_dlhq_1 and lose the operating point.
     - medium
     - aglay_dlat_1 is sized for clock to Q on both edges and for setup; its falling GATE to Q must be no slower than sg13g2_dlhq_1's.
     - aglay_dlat_1's Liberty against the kit's at 0.05 ns slews and 4 fF: 103.8 against 182.0 ps at tt and 156.9 against 279.6 ps at ss (README).
   * - R31
     - Setup and hold judged by the stored value alone sit on the metastable point, where setup and minus hold agree within a fraction of a picosecond and a re-simulation at a finer step can fail.
     - medium
     - Setup by push-out (D to Q at most 10 % over its value with early data) and hold by Q disturbed by less than 10 % of VDD, each bisected to 1 ps.
     - tests/test_characterise.py (each limit and an edge just past it), and the `signoff` arcs check, which simulates aglay_dlat_1 at each setup and hold and 30 % short of it at both corners.
   * - S1
     - A domino input that falls after CLK rises leaves Y at 1 until precharge, while Liberty and Verilog say CLK & A & B returns to 0, and no constraint covers the domino inputs.
     - high
     - Setup of a falling A and B against rising CLK and hold of a rising A and B against falling CLK, judged by the peak of Y (R18), in the Liberty as setup_rising with a fall_constraint and hold_falling with a rise_constraint, and a Verilog model that holds Y at 1 from the first evaluation until CLK falls, with the Liberty's limits as $setup and $hold.
     - tests/test_characterise.py (each limit and 1 ps past it at ss on the schematic) and tests/test_verilog.py (a late falling A holds Y at 1 until CLK falls in Icarus Verilog). `signoff` does not simulate setup and hold of a domino cell and says so in a note of its arcs check (listed in signoff/pending). The OR3's limits are not built yet.
   * - S2
     - A late falling GATE on aglay_icg_1 is stored correctly but lets a runt pulse through the AND, so a setup judged by the stored value admits runts.
     - high
     - To build with the clock gate: setup judged also by GCLK staying low through a gated cycle and giving a full pulse in an enabled one.
     - Not built yet (listed in signoff/pending).
   * - S3
     - aglay_dor3_1 has no keeper, so its dynamic node leaks away in a long evaluation at 125 C and Y rises falsely at a slow clock.
     - medium
     - The OR3 keeps no keeper. Its lowest clock is measured on an OR3 driven by a held-off OR3 (every input at 0) at the slow corner and at 1.2 V and 125 C, and stated in its datasheet and as a specification row.
     - Not built yet (listed in signoff/pending).
   * - R32
     - A gate drawn at 0.265 um over Magic's 0.27 um poly merged into the longer shape, so lvs saw 0.27 against 0.265 um and the contact placed for 0.265 um sat 0.105 um from the poly against Cnt.f of 0.11 um. Magic rounds 0.135, 0.145, 0.155 and 0.265 um up to the next 10 nm, so synth_inv_l135 could not be built.
     - high
     - The assembler reads Magic's device only to confirm its active and draws every gate at the netlist's length with both edges on the grid, its left edge at the slot's x less the half length rounded up to a grid step. The Gat.d cut on a shared column is taken from the drawn edge. A length below Gat.a or off the grid stops the build before Magic runs.
     - tests/test_gates.py: gates of 0.135, 0.145, 0.155 and 0.265 um drawn at their length with both edges on the grid and the nearest contact exactly Cnt.f from the drawn poly, unequal N and P lengths in one slot in both orders, the 0.265 um keeper beside a 1.12 um PMOS, Magic's 0.14 um poly not drawn, and lengths of 0.125 and 0.1333 um stopping the build before Magic runs. drc, lvs and abutment of synth_inv_l135, synth_inv_l145_l155 and synth_buf_keeper_l265 in the suite.
   * - R36
     - The kit splits its energy about evenly between the edges (sg13g2_inv_1's rise less fall within 0.45 fJ over its table), while aglay puts the output node's charge on the rising edge, so only rise plus fall was held against the kit and a characteriser that swapped rise_power and fall_power passed every test. The kit's sum was compared at table point (0, 3), where it steps 6.3 % to a neighbour.
     - medium
     - aglay.energy holds aglay_inv_1's rise less fall at 0.01 ns and 0.5 fF to VDD squared times the extracted capacitance on Y plus twice the PMOS gate capacitance (7.07 fF/um2 at l = 0.13 um and pre_layout = 0, measured once with ngspice), within 30 %, and the views stage of `make check` runs it after characterisation. Rise plus fall is compared with the kit at the point whose neighbours one step along either index agree best, within 5 %.
     - tests/test_energy.py: the limit 0.1 % inside and outside on each side, swapped rise_power and fall_power, garbled and missing netlists and Liberty files, the gate figure against an ngspice run of the kit's model, the point rule just inside and past 5 % and in both orders, and the Makefile running the check after the typical characterisation. tests/test_characterise.py: the rule picks (2, 4) and not (0, 3), and rise plus fall is within 10 % there.
   * - T1
     - A netlist whose NMOS body is VDD or a signal, or whose PMOS body is VSS or a signal, built without a word and failed lvs, because the template ties the substrate to VSS and the NWell to VDD.
     - high
     - aglay.cdl stops at the device's line, naming the device, its body net and the rail it needs, and no GDS is written. All 924 devices of the kit's CDL have their rail as body.
     - tests/test_cdl.py: each wrong body for both device types, a correct netlist beside them, a wrong body in lower case, the build stopping without a GDS, and the kit's CDL.
   * - T2
     - A port that reaches no device stopped only after every placement candidate had failed, and a net that only reaches gates and is no port built without a word.
     - medium
     - aglay.cdl stops at the netlist, naming the port, or the net and its gates. Rails are exempt, so tap and fill netlists still read.
     - tests/test_cdl.py: an idle port, a floating gate, a port on one gate and a gate net with one drain, and the build stopping before placement.
   * - T3
     - A netlist with lower-case rails stopped with "the cell table names pins ['VDD', 'VSS'] that its .SUBCKT line lacks".
     - medium
     - Rails and .PININFO names are read in any case. The GDS labels, the LEF and the Verilog keep the netlist's spelling, and the characteriser feeds rails in any case.
     - tests/test_cdl.py (reader, table, GDS labels, LEF, Verilog), tests/test_characterise.py, and synth_inv_lower in the suite.
   * - T4
     - A cell whose first candidate failed in the assembler or in placement, and whose later candidates failed in the exact model, reported the error of the first candidate given the exact model as the best of all candidates.
     - low
     - The build keeps the error that last dropped each candidate and, when both passes fail, reports that of the first candidate in rank order.
     - tests/test_build.py: an assembler or placement failure ahead of an exact-model failure and the other way round, a single candidate, every candidate failing in one stage, a candidate given no exact model, and the candidate lines of a mixed failure.
   * - T5
     - The template check stopped at the first short gap, so 10 of the 22 row cases one grid step short were caught by another row's failure and not their own, and a nan in the template passed.
     - medium
     - aglay.template.check reports every short row in one error, one a line, and a gap that is nan counts as short.
     - tests/test_template.py: each row one grid step short names itself, each at its limit passes, a float rounding error passes and 1 nm fails, and a nan value fails.
   * - T6
     - The six clocked suite netlists were simulated once in benches that were never committed, so nothing held their function.
     - medium
     - A committed bench per netlist at tt, 1.2 V and 25 C, judged at sample times against 10 % and 90 % of VDD, and a broken copy of each netlist, made by a patch in tests/faults/, that must fail its bench.
     - tests/test_function.py. Two breaks pass their benches and are strict misses in signoff/pending: the latch feedback on the opposite clock and the AND2 without its foot.
   * - T7
     - The exhaustive-or-greedy switch at 1024 states, the split-pairing rules (half the top count, runs offered together, runs that leave more fingers unpaired, the strict price gate), the guard price, the landing-move conditions and the check for a contact of another net on an active could each be changed without any test failing.
     - medium
     - Tests only, with a case on each side of every limit. Each of 23 mutations was applied to a copy of the product file, and every one fails a test.
     - tests/test_order.py, tests/test_route.py (guard prices and landing moves) and tests/test_layout.py (a contact of another net on an active), with the netlists chain9, tg_pair, tg_clocked, nor2_tg_clocked and nor2_tg_pullup in tests/cases/place.
   * - T8
     - The latch model started at 0, while the extracted aglay_dlat_1 powers up with Q at VDD (supply ramped, GATE at 0, both corners).
     - low
     - The model's state starts unknown.
     - aglay.powerup in the views stage; tests/test_powerup.py.
   * - T9
     - Under -g2012 the clocked models waited for an input change: a latch transparent from time zero gave x, an evaluating domino 0.
     - low
     - State in sequential primitives.
     - aglay.powerup, inputs held from time zero; tests/test_powerup.py, tests/test_verilog.py.
