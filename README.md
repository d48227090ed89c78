# aglay

aglay is a cell library for IHP SG13G2 and the Python synthesiser that draws it. Each cell starts as a hand-written CDL netlist of sg13_lv_nmos and sg13_lv_pmos devices at 1.2 V (cells/). Magic 8.3 generates the devices in batch, the placer puts them in one row with shared diffusion, the router wires them on Metal1 and Metal2, and klayout.db writes the GDS. Every rule value comes from the kit's KLayout DRC deck. From the layout and the netlist that `signoff extract` writes, aglay makes the LEF abstract, Liberty at a typical and a slow corner from its own ngspice runs, and a Verilog model with specify delays taken from that Liberty. OpenROAD places and routes a block of the library's row cells, which `signoff` signs off as the routed check.

The library serves domino logic and its clocks. The design is described in the architecture and its review; the project's own review table is doc/design_review.rst.

## Commands

| command | what it does |
|---|---|
| `make` | builds every cell into build/gds, extracts it, writes build/lef/aglay.lef, build/lib/*.lib and build/verilog/aglay.v, and places and routes the core block into build/block/core.odb, .def, .gds and core.routed.v |
| `make check` | runs the unit tests, the build, `signoff run signoff/aglay.toml -D set=core`, the synthesis suite (`make suite`) and then `signoff run signoff/aglay.toml`, prints signoff/pending and the time of each stage |
| `make update-views` | copies the built LEF, Liberty and Verilog over the committed ones in lef/, lib/ and verilog/ |
| `make suite` | builds the netlists of tests/cases/synth, as many at once as the process has cpus, writes their LEF and runs `signoff run signoff/suite.toml --only drc,lvs,abutment`, then prints each cell's result and width against the kit cell of the same function, and the number clean (build/suite/suite.md) |

Before its first Python step the Makefile makes .venv from $PYTHON_EXE with its site packages (for KLayout's Python module) and installs the versions pinned in pyproject.toml, pytest included, so both commands work on a fresh clone. `bash .ci/run` installs the Debian packages the build calls, checks that the tools are on PATH and runs `make check`.

The project needs these tools on PATH: `signoff`, Magic 8.3, ngspice 45, KLayout with its Python module, OpenROAD, OpenSTA (`sta`), Yosys and Icarus Verilog, with the IHP SG13G2 kit under $PDK_ROOT. Every tool that the specification names is installed here, so no substitute is used.

Liberty is read through liberty-parser 0.0.29 (PyPI), for the kit's files and for this library's own, and is written by aglay.liberty. The two readers were compared on the kit's six Liberty files and both of this library's, and every table, area, leakage, pin direction, function and arc came out the same. One construct is misread: an unquoted name that starts with a digit and ends in a letter is taken for a number with a unit, so the kit's `wire_load_from_area (0, 635, 0_1k);` gives `1.0k` as its third argument. Nothing in aglay reads wire-load selections, and tests/test_liberty.py keeps the case as an expected failure.

`signoff` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every item of the specification that is not built or not met yet, with its reason.

## Cells

| cell | function | sites | area (um2) | nearest kit cell | kit area (um2) |
|---|---|---|---|---|---|
| aglay_inv_1 | Y = !A | 3 | 4.8384 | sg13g2_inv_1 | 5.4432 |
| aglay_dand2_1 | Y = CLK & A & B (domino) | 10 | 16.128 | sg13g2_and2_1 | 9.072 |
| aglay_dlat_1 | Q follows D while GATE is 1 | 17 | 27.418 | sg13g2_dlhq_1 | 30.8448 |
| aglay_tap | ntap and ptap | 2 | 3.2256 | none | |
| aglay_fill_1 | fill | 1 | 1.6128 | sg13g2_fill_1 | |
| aglay_fill_2 | fill | 2 | 3.2256 | sg13g2_fill_2 | |

Areas are the lvs figures of the full `signoff` run of `.ci/run` on a clean clone of 594385f, for aglay_dand2_1 of 5aa7601, and for aglay_dlat_1 of a `signoff run --only drc,lvs` on the branch dlat. The other cells of the library stand in signoff/pending.

With the P band at 1.94 to 3.06 um, aglay_inv_1 keeps its 3 sites and its 1.09 um PMOS, whose active now runs from 1.94 to 3.03 um. Its Liberty changed by less than 0.1 %. The table compares the views committed before this change with those that `make update-views` wrote after it, at an input slew of 0.07 ns and a load of 4 fF.

| figure | typical before | typical after | slow before | slow after |
|---|---|---|---|---|
| A capacitance (fF) | 2.9498 | 2.9471 | 2.8325 | 2.8298 |
| A to Y rise (ps) | 48.095 | 48.093 | 62.309 | 62.306 |
| A to Y fall (ps) | 44.765 | 44.763 | 58.494 | 58.492 |
| leakage (pW) | 57.138 | 57.138 | 297.18 | 297.18 |

Liberty also lists pin A before Y now, in the order of the cell's .SUBCKT line.

Internal energy is the supply energy of an edge less the load's C V^2 on the edge that charges it, so aglay puts the charge of the output node's own capacitance on the rising edge, and a falling output at a fast input carries negative energy because the PMOS gate's charge returns to VDD. The kit splits its energy about evenly between the edges, so only rise plus fall is compared with the kit, and aglay.energy holds aglay_inv_1's rise less fall to VDD^2 times the extracted capacitance on Y plus twice the PMOS gate capacitance, within 30 %, in the views stage of `make check`.

| figure at 0.01 ns and 0.5 fF, typical corner | value |
|---|---|
| rise_power, fall_power | 3.560, -0.605 fJ |
| capacitance on Y (5 extracted capacitors) | 0.278 fF |
| PMOS gate capacitance (1.09 by 0.13 um at 7.07 fF/um2, measured once with ngspice at pre_layout = 0) | 1.002 fF |
| rise less fall against the hand figure | 4.165 against 3.286 fJ (1.268) |

These are the figures of the CI run of 95457a2. The ratio runs from 1.27 to 1.33 over the table, rising with input slew, so the check is made at the fastest input and the least load, where the crowbar current that the hand figure leaves out is least. Rise plus fall is compared with the kit at the table point whose neighbouring entries agree best (0.174 ns, 0.108 pF, within 3.7 %): 3.82 fJ for the kit's netlist through aglay's characteriser against the kit's 3.59 fJ (+6.2 %).

## Domino AND2

aglay_dand2_1 is the footed domino AND2 with a keeper and an internal precharger of "Detecting Resistive Shorts for CMOS Domino Circuits" (Section 1). The dynamic node is named dyn and the node between the A and B devices stack, so that probes find both after extraction. Its signoff entry states precharge = "!CLK".

| device | net | size (um) | reason |
|---|---|---|---|
| MP1 precharge | dyn, gate CLK | 0.70 / 0.13 | the toggle study's precharge |
| MP2 stack precharger | stack, gate CLK | 0.30 / 0.13 | the least width; stack starts each evaluation high, against charge sharing |
| MP3 keeper | dyn, gate Y | 0.30 / 0.26 | noise floor, below |
| MN1, MN2 | A, B in series | 0.98 / 0.13 | the N band's width |
| MN3 foot | gate CLK | 0.98 / 0.13 | the N band's width |
| MP4, MN4 output inverter | Y | 1.12 / 0.13, 0.30 / 0.13 | skewed for a rising Y |

The keeper is sized against a noise floor, because the hold-off check passes even with no keeper. aglay.keeper precharges the cell, raises CLK with B at 1, ramps A from 0 to VDD over 200 us and takes the level on A at which Y passes 10 % of VDD. A ramp ten times slower moves it by less than 0.1 mV. The floor must be at least 0.6 V at 125 C at both corners, which gives the slow corner and the typical models at 1.2 V and 125 C (specification row dand2_noise_floor). The A to Y delay falls with the keeper's gate length up to about 0.33 um, so the keeper takes the longest gate on the 5 nm grid that meets the floor at 1.2 V and 125 C. That length, 0.26 um, came from a sweep in a scratch study on the schematic netlist, which is not committed. tests/test_keeper.py holds the choice: a keeper one grid step longer fails the floor. The hold-off bench holds the stack off (A = 0, B = 1 and A = 1, B = 0) for 1 us after CLK rises, and Y must stay below 10 % of VDD (row dand2_holdoff). Both benches run as [[bench]] commands in the full `signoff` run on the extracted netlist.

Every characterisation run of a domino cell starts at a DC point with CLK at 0. CLK to Y rise follows with A and B at 1, and CLK to Y fall and the A and B to Y rises follow a CLK rise that is given time to settle. Only rising output arcs exist from A and B. The fall capacitance of A and B is measured on a falling edge during precharge. Leakage is the mean of the five states that keep dyn defined (CLK at 0 in every input state, and CLK, A and B at 1), because with CLK at 1 and the stack off the keeper loop has two DC solutions.

A domino input may rise during evaluation but must not fall. The setup of a falling A or B against rising CLK and the hold of a rising A or B against falling CLK are bisected in 12 steps over 4.096 ns to 1 ps, on a 4 by 4 grid of input and clock slews at 0.5 fF, and an edge passes only while Y stays below 10 % of VDD over the whole evaluation. Every limit is negative: an input may fall a little after CLK rises and rise a little before CLK falls. The Liberty holds them as setup_rising with a fall_constraint and hold_falling with a rise_constraint. `signoff` does not simulate these limits for a domino cell, which signoff/pending records, and tests/test_characterise.py runs each limit and 1 ps past it at the slow corner on the schematic netlist. The Liberty and the Verilog model carry no least low phase of CLK, so neither STA nor a gate-level run checks that dyn precharges. The low phase must be long enough for Y to fall below 10 % of VDD before CLK rises, and it is not characterised.

The Verilog model holds Y at 0 while CLK is 0, sets it once CLK, A and B are all 1, and keeps it at 1 until CLK falls whatever the inputs do, as the discharged dyn does. That state is a sequential user-defined primitive (aglay_udp_domino), which Icarus Verilog evaluates at time zero in its default and -g2012 modes alike. With CLK at 1 and the stack off from time zero, Y is unknown (x) until CLK falls, because the keeper loop can then hold either level. Yosys's read_verilog rejects user-defined primitives, the kit's too, and read_slang reads the model only with --udp-handling=blackboxes, so Yosys takes the library from its Liberty. A and B have rise delays only, on edge-sensitive paths, so that an input falling together with CLK does not lend Y its delay in Icarus Verilog. The Liberty's setup and hold are written as $setup and $hold with the Liberty's signed limits, read at 0.35 ns on both slews, the third index of the constraint tables. IEEE 1364 asks for non-negative limits there, but a $setuphold with a zero partner would carry a limit that no Liberty table holds. Icarus Verilog parses these checks and evaluates none of them, so no gate-level run reports a late falling input. tests/test_verilog.py shows a late falling A leaving Y at 1 until CLK falls.

| figure, 0.05 ns input slew, 4 fF | typical | slow |
|---|---|---|
| CLK to Y rise, fall (ps) | 116.5, 124.0 | 181.8, 191.7 |
| A to Y rise, B to Y rise (ps) | 94.2, 111.2 | 142.6, 172.0 |
| sg13g2_and2_1 A to X rise (ps) | 88.5 | 132.0 |
| A setup, hold at 0.07 ns slews (ps) | -108, -63 | -147, -84 |
| B setup, hold at 0.07 ns slews (ps) | -97, -85 | -132, -116 |
| CLK, A, B capacitance (fF) | 4.54, 1.63, 1.72 | 4.41, 1.58, 1.68 |
| leakage (pW) | 114.8 | 577.7 |
| noise floor on A at 125 C (V) | 0.6005 (at 1.2 V) | 0.6256 |
| hold-off margin at 125 C (mV) | 92.6 (at 1.2 V) | 78.3 |

The delays are read from the committed Liberty files of 5aa7601 between their table points, and the kit's from its own Liberty files in the same way. The noise floor and the hold-off margin are the figures of the full `signoff` run in the CI run of `.ci/run` on a clean clone of 5aa7601, on the extracted netlist. sg13g2_and2_1's A and B inputs are 2.54 and 2.54 fF at the typical corner.

## Latch

aglay_dlat_1 is a positive-level static latch. D drives an inverter (0.98 um N, 1.68 um P folded into two fingers) into a transmission gate (0.98 um NMOS on GATE, 1.12 um PMOS on the local inverted clock gb) onto the storage node s. A feedback inverter and a clocked inverter of 0.30 um devices hold s while GATE is 0, and Q is buffered off s by an output inverter (0.74 um N, 1.12 um P), so that noise on the output wire cannot flip the stored value. A clock inverter (0.74 um N, 0.42 um P) makes gb. The sizes are those of the latch study in the architecture.

The Liberty carries the latch group (IQ, IQN) with enable GATE and data_in D, GATE to Q and D to Q arcs, the setup and hold of both D edges against the falling GATE, and the least high pulse on GATE as a min_pulse_width timing group. Setup is the earliest D edge at which D to Q is at most 10 % over its value with early data, and hold the latest D edge after GATE falls at which Q is disturbed by less than 10 % of VDD, because the stored value alone sits on the metastable point. Both are bisected to 1 ps. The Verilog model is a level-sensitive latch with these limits as $setup, $hold and $width. Its state is the sequential user-defined primitive aglay_udp_latch, as in the kit's latches, so Q follows D from time zero where GATE is 1, and is unknown (x) until GATE is first 1, because the latch can power up at either level. aglay.powerup, in the views stage of `make check`, runs each extracted latch and domino cell at both corners from two kinds of start. In the first the supply rises from 0 V in 100 ps with the clock at 0 and the other inputs at 0 or rising with the supply. In the second the supply and inputs stand from time zero at a DC point, with the clock at 1: the latch with D at 0 and at 1, the domino with every input at 1. Each model runs in Icarus Verilog in its default and -g2012 modes with its inputs set by declaration, and the check fails where the model's value at the end of the 5.1 ns run is defined and not the level at which the transistors settle (within 10 % of a rail over the last 1 ns), or, in the second kind, where it is unknown. The domino model's starting 0 holds in the first kind.

| figure, 0.05 ns slews, 4 fF | aglay_dlat_1 typical | sg13g2_dlhq_1 typical | aglay_dlat_1 slow | sg13g2_dlhq_1 slow |
|---|---|---|---|---|
| GATE to Q rise, fall (ps) | 81.1, 103.8 | 173.0, 182.0 | 121.1, 156.9 | 263.0, 279.6 |
| D to Q rise, fall (ps) | 96.8, 111.2 | 199.0, 177.2 | 147.2, 169.6 | 303.3, 269.5 |
| setup of rising, falling D (ps) | 93, 84 | 109, 46 | 128, 113 | 167, 75 |
| hold of rising, falling D (ps) | -62, -50 | -100, -36 | -90, -72 | -154, -61 |
| D, GATE capacitance (fF) | 4.90, 4.66 | | 4.73, 4.53 | |

The figures are read between the table points of the Liberty files that the build of the branch dlat wrote, and the kit's from its own Liberty files in the same way. The falling GATE to Q, which sets the shortest low phase of the clock, is 43 to 44 % faster than sg13g2_dlhq_1's at the two corners.

## Template

The row is 3.36 um high, eight Metal1 tracks of 0.42 um, on the site aglay_site of 0.48 by 3.36 um. template/aglay.toml states every value with its reason, and aglay.template checks each vertical gap against the rule table at every build, and a template that breaks any stops the build with every broken gap named, one a line, with its value and the rule's. The drawing grid (GRID of the kit's deck, 5 nm) and the strap inset (Cnt.c) are read from the rule table, not written in the template.

| item | value |
|---|---|
| rails | Metal1, 0.30 um wide, centred on y = 0 (VSS) and y = 3.36 um (VDD) |
| N active | y from 0.31 to 1.29 um |
| P active | y from 1.94 to 3.06 um, so a 1.12 um PMOS stays one finger |
| NWell and pSD | lower edge at y = 1.625 um, full width |
| gate pads | on Metal1 track 4 (y = 1.68 um) |
| pin access | a Via1 landing on a Metal2 track (x = 0.24 + 0.48 j) and a Metal1 track 2 to 6 |

Logic cells are tapless. aglay_tap holds a ptap by VSS and an ntap by VDD, both inside the cell. Its ntap sits under a pSD strip of pSD.a along the top edge, because a tap without pSD at its top corners leaves its neighbours' pSD touching at one point wherever two taps meet corner to corner across a row boundary (pSD.a and pSD.b, found by the suite's abutment run).

## Synthesis

aglay.build makes a layout from a CDL netlist, the template and the rule table alone. A device wider than its band (0.98 um N, 1.12 um P) is first folded into fingers of whole grid steps that add up to its width, the first fingers one step wider where the steps do not divide evenly, so a 1.12 um PMOS stays one finger, a 2.24 um PMOS becomes two fingers of 1.12 um and a 1.125 um PMOS fingers of 0.565 and 0.56 um. aglay.template computes the P band's bounds from the rule table: its top keeps pSD.i from the PFET gates to the pSD edge at the cell top, and its foot keeps M1.b from the gate pad on track 4 to the straps, which end Cnt.c inside the active. The assembler draws the active and the gate itself and reads Magic's device only to confirm its active, because Magic draws a width of an odd number of grid steps one step wider and rounds some gate lengths to 10 nm (0.135 um becomes 0.14 um). Each gate is drawn at the netlist's length with both edges on the grid, so a length of an odd number of grid steps has its centre half a step left of the slot's centre, within the half length rounded up that the placer keeps clear on each side. A gate length below Gat.a or off the grid stops the build before Magic runs.

The netlist reader stops at the netlist, naming the device or net, where an NMOS body is not VSS or a PMOS body is not VDD, because the template ties the substrate and the NWell to those rails. All 924 devices of the kit's CDL have their rail as body. The reader also stops where a signal port reaches no device, or where a net that is no port reaches only gates. Rails and .PININFO names are read in any case, as SPICE reads them, and the GDS labels and the LEF keep the netlist's own spelling.

The placer (aglay.place) treats every finger as a unit of its own. A slot holds an N and a P finger of one gate net where possible, or one finger with the other band empty, or an N and a P finger on different gates (a split slot, the clocked pair of a transmission gate or a clocked inverter), and each finger may face either way, so the fingers of one device can sit apart where that saves a diffusion break. Fingers of one device are interchangeable and take their widths in index order, so each layout is offered once. The slot order is searched exhaustively for small cells and greedily with a fixed seed for large ones (aglay.order), and a system of difference constraints then sets every gate, diffusion column, gate contact and gate pad (aglay.geometry). The search is exhaustive where the slot types give fewer than 1024 states (the product of one more than each type's count), so nine single slots are searched exhaustively and ten greedily. Neighbours that share a net share a contact column, which puts the gates 0.51 um apart. A shared column whose net has no other terminal (the series node of a NAND stack) gets no contact, so its gates sit Gat.b apart. Each order is offered in two variants. In one, for each input pin, one of its gate pads is held with its centre on a Metal2 track, so that the pad itself covers the pin's Via1 landing, and the row is widened by up to 2 sites where the pads reach no track. In the other the pads stay where they pack, and the router joins the pin to a landing with Metal1. Candidates are ranked by diffusion breaks, then by the nets that must run along a band past a rail strap (a column of VSS in the N band or of VDD in the P band with columns of another net on both sides), then by their own sites. The best 8 orders are offered in both variants.Up to 16 further orders follow them, ranked by routing demand alone: the length along the row of every signal net from its first terminal to its last, counted in half slots, with the rails left out. Ranking by breaks favours long rows of shared diffusion, which in a flip-flop stretch the clock and latch nets over the whole row, so an order with more breaks but shorter nets can be the first that routes. A candidate that fails in placement or routing is dropped, and a cell stops only when all fail, with the error of the best.

Split pairings are found by ordering each band's fingers on its own and aligning the two orders (a split costs more than one empty place and less than two, a break more than two splits). Runs of split slots that recur across the alignments, and that price below every pairing by gate, are offered with a pairing by gate of the other fingers, up to 4 such pairings. A run is offered where it recurs at least half as often as the most frequent one, and runs that share no device are offered together ahead of them. A run that leaves more fingers without a partner than the pairing by gate is dropped. A split pairing whose best order only equals the best order by gate is not offered, and an alignment at exactly that price adds no run. A split slot has a head for each gate: the N head on the left and the P head on the right, each with its contact Gat.a/2 + Gat.b + Cnt.a/2 + Cnt.d (0.395 um) from the gate, so that it clears the other gate's stub by Gat.b. Between two crossings its columns are 1.47 um apart, against 0.82 um for a shared gate. In the channel the N stub rises to a bridge that runs under the N head, and the P stub falls to a bridge that runs Gat.d below the P active to the P head, the stubs Gat.b apart.

A finger sits on its band's contact track (track 2 for N, 6 for P) with its contact there. A finger under 0.40 um holds its contact with its Metal1 end caps to the sides, so from 0.30 um (Cnt.a + 2 Cnt.c) it still needs only Cnt.c above and below the contact and stays on the track, which leaves tracks 3 and 5 free. A device below 0.30 um stops the build with the active range it has. Where two fingers of different width share a contact column, each active reaches the column only over the y range that both spans share, and elsewhere stops Gat.d short of the other gate, so the column's contacts lie inside both spans with Cnt.c. Two fingers whose spans share less than one contact (or less than Act.a on a bare column) both move to the channel edge of the band, where their spans nest.

| resource | where | use |
|---|---|---|
| GatPoly | the channel | one stripe a slot, each half as long as the gate of its own band, a 0.30 um head at the gate contact, and a bar joining neighbouring gates of one net; a split slot's stripe is cut in the channel, each stub with its own bridge and head |
| gate pad | Metal1, 0.30 by 0.30 um, centred on track 4 (y = 1.68 um), two in a split slot | leaves tracks 3 and 5 free above and below |
| diffusion contact | Metal1 0.16 by 0.26 um on the band's middle track (2 or 6), or at M1.d where no wire will join it | one contact a column before routing; more are added wherever the column's routed Metal1 covers the active |
| Metal1 | tracks 1 to 7 along the row, and up and down at every column, gate, pad and Metal2 track x | wires, rail straps, channel crossings, pins |
| Via1 and Metal2 | Metal2 tracks (x = 0.24 + 0.48 j) between pin tracks 2 to 6, and along pin tracks 2 to 6 from a site centre to the next or the one after | vertical and horizontal hops that meet at site centres, ending at least Mn.b/2 inside the cell sides; the Via1's Metal1 is 0.29 by 0.32 um, M1.d on its own, except inside a gate pad, where it is only the enclosure (0.29 by 0.21 um, endcaps along either axis) |

All nets of a cell are routed together on one grid graph (aglay.wiring builds it, aglay.route solves it). Negotiated congestion runs up to 40 iterations on every candidate in rank order, and the first candidate that it routes is taken. Only when it leaves every candidate in conflict are the first two of those candidates given, again in rank order, to an exact model of the same graph solved with OR-Tools CP-SAT, with seed 1, one worker and a limit of 2,000 conflicts. The others get none, because an undecided model of a 26-device cell can take minutes. An undecided or infeasible model drops the candidate with the nets it names. A cell whose candidates all fail stops with the error of the first candidate in rank order, taken from the stage that dropped it last: the exact model's where that candidate was given one, otherwise negotiation's, the assembler's or the placer's. The exact model can take minutes to prove a dense candidate infeasible, which negotiation settles in under a second, so a cell whose later candidate negotiates is not held up by an earlier one. Each net keeps M1.b (or Mn.b, V1.b) from the contacts, pads and rails of the other nets, and a pin net ends on one Via1 landing of the template. The Metal2 column through a pin's landing, as a block router would draw it, stays Mn.b clear of every Metal2 shape of the cell above the landing or below it. Both routers hold this as a guard, and negotiation moves a landing that is closed on both sides to another landing of the pin on the net's tree that is open on one side and that no other net comes near, never to a landing that the fixed metal of another net bars. A wire that would close the column of a used landing costs more while the other side is taken. After routing, M1.a, M1.b, M1.d, Mn.a, Mn.b, M2.d and the pin columns are checked on the drawn shapes, and a small Metal1 piece is grown where there is room. Every Metal2 shape is an obstruction in the LEF, and pins stay on Metal1.

A cell's port order is the order of its .SUBCKT line, and the LEF, Liberty and Verilog views and the assembler follow it. For a library cell it is read from cells/NAME.cdl.

Each candidate prints a line with its order, pad variant, sites, outcome, seconds and the router's iterations or solver conflicts, so a long build shows where its time goes, and a candidate given to the exact model prints a second line marked so. Each build then prints the cell's width, the router that finished it, its iterations, the wire length per layer and the Metal2 shapes counted on the written layout, and writes the same in build/cells/CELL/build.json.

The suite (tests/cases/synth) holds thirty-three netlists written for this project. Twenty-seven are static. Five of them (the *_kitsize netlists) are sized as the kit's cells of the same function, with 1.12 um PMOS and 0.74 um NMOS and 0.15 um gates in the OAI21, and synth_nand2_kitsize and synth_nor2_kitsize are written output first, as the kit writes its own. The others hold cases that earlier builds drew wrong: gates of 0.15 um, N and P gates of different lengths in one slot, gates of an odd number of grid steps (0.135 um in synth_inv_l135, an NMOS of 0.155 um and a PMOS of 0.145 um in one slot in synth_inv_l145_l155, and a 0.30 um keeper 0.265 um long beside a 1.12 um PMOS in synth_buf_keeper_l265), PMOS of 0.50 and 0.30 um sharing a contact column, a 0.30 um keeper beside a 1.12 um PMOS, fingers of 0.56 and 0.565 um on one column, widths of an odd number of grid steps and a 2.24 um PMOS. synth_inv_lower is written in lower case (vdd, vss, a, y). Six hold clocked and domino structures: a clocked inverter with its enable inverter (synth_clkinv), a transmission-gate mux with inverted inputs (synth_mux2_tg), a positive-level latch with a transmission-gate input and a clocked-inverter feedback of 0.30 um devices (synth_dlat), a master-slave flip-flop without reset with both outputs (synth_dff), and the footed domino AND2 stack with a 0.30 um keeper and internal precharger and the OR3 stack without keeper (synth_dand2, synth_dor3). tests/test_function.py simulates each of the six with ngspice at the typical corner (mos_tt, 1.2 V, 25 C), one transient per netlist, and judges every output at its sample time against 10 % and 90 % of VDD. It checks every input combination of the mux, the latch transparent and holding while D changes, the flip-flop changing only after a rising edge with data changing while CLK is high and low, the domino stacks precharging low and evaluating every input combination set during precharge, and the clocked inverter driving !A when enabled and keeping a preset output level when disabled. Each bench also runs on a copy of its netlist broken by a patch in tests/faults/, which must fail it. Two breaks pass their benches and stand in signoff/pending: the latch's feedback on the opposite clock, whose floating storage node held Q for 1 us, and the AND2 without its foot. tests/cases/synth/kit.toml names the kit cell of the same function for each, and the suite reads its width from the kit's LEF. The kit has no single-drive tristate inverter and no flip-flop without reset, so synth_clkinv stands against sg13g2_einvn_2 and synth_dff against sg13g2_dfrbp_1. In the CI run of `.ci/run` on a clean clone of 95457a2, all 33 passed drc, lvs and abutment in the suite stage of `make check`, and their 216 sites (103.68 um) stand against 196 sites (94.08 um) of their kit cells.

| netlist | devices | sites | kit cell of the same function | kit sites |
|---|---|---|---|---|
| synth_aoi21 | 6 | 6 | sg13g2_a21oi_1 | 5 |
| synth_aoi21_kitsize | 6 | 6 | sg13g2_a21oi_1 | 5 |
| synth_buf | 4 | 5 | sg13g2_buf_1 | 4 |
| synth_buf_keeper | 5 | 6 | sg13g2_buf_1 | 4 |
| synth_buf_keeper_l265 | 5 | 6 | sg13g2_buf_1 | 4 |
| synth_clkinv | 6 | 7 | sg13g2_einvn_2 | 9 |
| synth_dand2 | 8 | 11 | sg13g2_and2_1 | 5 |
| synth_dff | 26 | 25 | sg13g2_dfrbp_1 | 29 |
| synth_dlat | 16 | 16 | sg13g2_dlhq_1 | 17 |
| synth_dor3 | 7 | 8 | sg13g2_or3_1 | 7 |
| synth_inv_fold | 2 | 3 | sg13g2_inv_1 | 3 |
| synth_inv_fold3 | 2 | 4 | sg13g2_inv_2 | 4 |
| synth_inv_l135 | 2 | 3 | sg13g2_inv_1 | 3 |
| synth_inv_l145_l155 | 2 | 3 | sg13g2_inv_1 | 3 |
| synth_inv_lower | 2 | 3 | sg13g2_inv_1 | 3 |
| synth_inv_ng2 | 2 | 4 | sg13g2_inv_2 | 4 |
| synth_inv_odd | 2 | 4 | sg13g2_inv_1 | 3 |
| synth_inv_small | 2 | 3 | sg13g2_inv_1 | 3 |
| synth_mux2_tg | 12 | 13 | sg13g2_mux2_1 | 10 |
| synth_nand2 | 4 | 4 | sg13g2_nand2_1 | 4 |
| synth_nand2_kitsize | 4 | 4 | sg13g2_nand2_1 | 4 |
| synth_nand2_mixed | 4 | 5 | sg13g2_nand2_1 | 4 |
| synth_nand2_steps | 4 | 7 | sg13g2_nand2_2 | 6 |
| synth_nand2_unequal | 4 | 4 | sg13g2_nand2_1 | 4 |
| synth_nand3 | 6 | 5 | sg13g2_nand3_1 | 5 |
| synth_nor2 | 4 | 5 | sg13g2_nor2_1 | 4 |
| synth_nor2_kitsize | 4 | 5 | sg13g2_nor2_1 | 4 |
| synth_nor3 | 6 | 5 | sg13g2_nor3_1 | 5 |
| synth_oai21 | 6 | 6 | sg13g2_o21ai_1 | 5 |
| synth_oai21_kitsize | 6 | 6 | sg13g2_o21ai_1 | 5 |
| synth_oai21_long | 6 | 6 | sg13g2_o21ai_1 | 5 |
| synth_xor2 | 10 | 9 | sg13g2_xor2_1 | 8 |
| synth_xor2_kitsize | 10 | 9 | sg13g2_xor2_1 | 8 |

A kit site is 0.48 um wide like this library's, on rows of 3.78 um against 3.36 um, so the kit's cells have one more Metal1 track. Nine of the built cells use Metal2, synth_dff the most (5 shapes). The latch is one site narrower than sg13g2_dlhq_1 (16 against 17) and the flip-flop without reset four narrower than sg13g2_dfrbp_1 with reset (25 against 29), while the transmission-gate mux is three wider than sg13g2_mux2_1 (13 against 10), whose clocked inverters need no input inverters. synth_dand2 takes two split slots (A with the stack precharger, B with the keeper), which save a diffusion break, and breaks rank ahead of sites.

## Core block

block/core.v holds the first-release row cells. Until the clock gate exists, it is a clock port CLK into two aglay_inv_1 that make GCLKB and GCLK, three launch aglay_dlat_1 on GCLKB fed from the ports E, two aglay_dand2_1 in a chain on GCLK (the first two latches into the first, its Y and the third latch into the second), a capture aglay_dlat_1 on GCLK whose Q is a port, and four aglay_inv_1 from D to QB. block/flow.tcl places and routes it with OpenROAD, and block/stream.py merges the cell layouts into build/block/core.gds with KLayout. The routed check of both `signoff` runs holds this block to the cells as now drawn, with the kit's DRC (main and extra rules) and LVS.

| item | value |
|---|---|
| die | 35.04 by 33.6 um |
| core | 4 rows of 43 sites (20.64 by 13.44 um), origin at (7.2, 10.08) um |
| tracks | PITCH and OFFSET of the kit's technology LEF, except that Metal1 to Metal5 run in x at 0.24 + 0.48 j, the site centres |
| signal layers | Metal2 to Metal5, with Via1 onto the Metal1 pins |
| power | Metal1 follow-pins, TopMetal1 straps 2.1 um wide at an 8 um pitch, and a TopMetal1 and TopMetal2 ring 2.0 um wide with 2.0 um spacing |
| taps | aglay_tap, tapcell distance 18.72 um |
| fill | aglay_fill_1 and aglay_fill_2 after routing |
| seed | 42, the detailed router's |

No power runs on Metal2 over the rows, because Metal2 is the only access to the pins and pdngen does not treat a cell's obstructions as blockages. The rails are fed from the ring at the row ends and through a via stack at each strap crossing.

aglay.block writes build/block/settings.tcl, which flow.tcl sources, from the rule table, the template and cells/library.toml. The procedures of block/tracks.tcl, which flow.tcl sources, take every track pitch and offset from OpenROAD's database after read_lef has loaded the kit's technology LEF, and stop if a layer is missing. Metal1 to Metal5 share one grid, with the y pitch and offset of Metal1 and the x pitch of Metal2, and Metal3 to Metal5 must lie on it. Their x offset is the template's Metal2 offset and not the LEF's 0, which would put the tracks on cell edges, away from the pins (design review R13). Both pitches must equal the template's. The flow also stops unless the core origin puts the cells' Metal1 and Metal2 tracks on these tracks.

Both rings have one width and one spacing, so the TopMetal1 and TopMetal2 rings of a net meet square at the corners. The width is the least that meets TM1.a and TM2.a and holds a TopVia1 with TV1.d enclosure where a rail ends and a TopVia2 with TV2.c and TV2.d enclosure at a corner. TM2.a sets it at 2.0 um, which is below the 5.0 um width (TM2.bR_w) from which TM2.bR asks for wider spacing, and aglay.block stops if the ring reaches that width. The spacing is the larger of TM1.b and TM2.b. A strap holds two TopVia1 cuts side by side at each rail it crosses, so that one open cut still leaves the rail fed. Its width is therefore 2 TV1.a + TV1.b + 2 TV1.d (2.1 um), which also covers TM1.a and a TopVia2 with TV2.c enclosure where the strap meets the TopMetal2 ring. Every width and spacing is rounded up to twice the 5 nm grid, so a shape centred on a grid point keeps both edges on the grid.

The tap distance comes from the rule table. OpenROAD's tapcell puts the first tap of a row one distance from its start, and the taps of two rows that share a well one distance apart. The farthest active device is then the distance plus the tap width (0.96 um) away along the row and at most one row height across. aglay.block therefore takes the distance as the square root of LU squared less the row height squared, less the tap width, rounded down to whole sites, where LU is the lesser of LU.a and LU.b.

## Repository

| path | holds |
|---|---|
| aglay/ | the package: rules, template, table, cdl, devices, order, geometry, place, wiring, route, layout, lef, characterise, liberty, verilog, block, build, suite |
| block/ | the core block's netlist and SDC, flow.tcl and tracks.tcl for OpenROAD and stream.py for KLayout |
| cells/ | one CDL file a cell, and library.toml with each cell's function, pins, LEF class and kind |
| template/ | the row template |
| lef/, lib/, verilog/ | committed views, generated by `make update-views` |
| signoff/ | the `signoff` configuration, its variants, benches and the pending list |
| doc/ | the design review table |
| tests/ | unit tests, with their inputs in tests/cases, and the synthesis suite in tests/cases/synth |
