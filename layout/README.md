# Layout

`layout/osc_pair.tcl` draws the matched ring pair `osc_pair` (spice/osc_pair.sp) and
`layout/pd.tcl` the phase detector `pd` (spice/pd.sp), both with the kit's Magic device generators.

    make layout                                   # build/layout/: osc_pair.gds and osc_pair_extracted.spice, pd.gds; about 3 s
    signoff run signoff/osc_pair.toml --only drc,lvs,pex,faults      # about 16 s
    signoff run signoff/pd.toml                   # DRC, LVS, pex and the pd_sample row
    python3 layout/couplings.py                   # every ring node's wiring in both rings, ring-to-ring couplings
    klayout -zz -r doc/layout_png.py              # doc/osc_pair_layout.png and doc/pd_layout.png

## osc_pair (111.8 x 130.6 um, 14,604 um2)
- **Mirror.** The SCO (x < 0) and the DCO (x > 0) are mirror images about the axis x = 0: the
  script holds one list of rows and one set of wires in distances from the axis, drawn once for
  each ring, so every node's wiring is the same in both rings. The axis carries the VSS spine on a
  substrate tie, which is also the shield between the two rings; each half's outer edge carries
  the VDDA spine on the well tie.
- **Stages.** One row a stage, holding its four devices of both rings: NS | NI, the gap, PI | PS
  outwards from the axis, so a stage's output node is a 3 um Metal1 strap across the gap and its
  source nodes are straps to the neighbouring device. Rows bottom to top: 1, 2, 5, 4, 3, B1, B2
  (no ring node spans more than three rows); the finisher's FN1/FP1 sit above stage 1's inverter
  devices, FN2/FP2 above stage 2's, the output inverter above B2's. The ring nodes run on Metal3
  trunks in three slots in the gap, the gate lanes on Metal2; IREF runs over the NS column, VBP
  over the PS column. C3, C4, C5 and BC lie above their stages (bottom plates one VSS sheet of
  Metal5 over NS and NI), each top plate led out on TopMetal1 to a via stack on its node's trunk.
- **Matching.** Each stage device of the SCO has its DCO twin at the mirror position, the
  starving NMOS nearest the axis (12 um apart). A stage holds one device per ring, so it has no
  common centroid of its own, and interleaving the stages' pairs across the axis would cross
  every ring node over the other ring. The legs keep one: ND1-6 and NL7-12 in column 1, NL1-6 and
  ND7-12 in column 2, so that ND and NL share a centroid; PD1-4 and the VBP decoupling in column 3,
  the IREF decoupling CN on top of column 1.
- **Substrate ties.** Besides the axis tie, column 2 has a tie of its own between its outer end
  and column 3's well, on the VSS bar above the legs: the legs' far ends lie 22.5 um from the
  axis tie, and rule LU.b bounds every part of N+ Activ to 20 um from a tie. The switch and its
  replica have ties beside them.
- **The dco's passives** (right half, below the stages). Cb and Cr as 4 x 5 units of 8.6 um:
  Cb (5) | Cr (2 x 5) | Cb (4, middle slot empty), so Cr's centroid is the array's and Cb's lies
  1.75 um from it; Cr's bottom plates are one Metal5 plate (CRB), 2 um from Cb's, the Cr switch
  right under it with the code buffer beside it; the top plates joined on TopMetal1. LOAD leaves
  the N1 trunk at y = -2 um: up through a via stack onto the array, and on Metal4 to the PAD combs
  of the ESD replica (the kit's diodevdd_2kv and diodevss_2kv, right of the array).
- **SENS** mirrors LOAD's trunk and leaves on Metal4 to its pin at the block's left edge, with the
  Cr switch's replica (off) beside the trunk. Run wiring (extracted, Magic, capacitance only, a
  scratch extraction with the array's plates removed, 2026-12-22): SENS 9.97 fF, LOAD 10.24 fF.
  Beyond its entry LOAD carries the array's own 38.4 fF (the 19 units' top-plate fringe in
  Magic's extraction, 15.5 fF of it to CRB, in parallel with Cr; `python3 layout/couplings.py`
  on the final layout, 2026-12-22).

## Checks and extraction
- latch-up: `make layout` measures, for each drawn block, the farthest part of N+ Activ in PWell
  from a substrate tie (layout/latchup.py, ties grown into octagons as the kit's deck grows them)
  and fails over LU.b's 20 um; the build's log prints the figure. The kit's deck, which signoff's
  drc runs, flags only N+ Activ that lies wholly beyond 20 um, so it passes a long device whose
  far end breaks the rule.
- drc: the kit's KLayout deck, no violation. lvs: the kit's KLayout deck (signoff takes it for the
  ESD cells), against the schematic without wire estimates.
- pex: Magic cannot extract the kit's ESD cells, so `extracted` names the project's own netlist,
  written by the same script: Magic's extraction (capacitance only) of the layout without the
  two ESD cells, with the cells added as the kit's subcircuits (their models carry the junctions).
  Inner nets carry the flattened schematic's names (xs_xr_n3 is the SCO ring's N3).
- fault: tests/faults/osc_pair_finger.patch lands the join of the SCO's column-2 IREF trunk on the
  DCO's IREF, so those leg fingers of the SCO (NL1-6, ND7-12) take their gates from IREF_D; lvs
  must fail (signoff/osc_pair.toml, [[fault]] osc_pair_finger).

## pd (19.6 x 4.1 um, 81 um2)
The twelve gates in one row, placed left to right: NMOS stacks hang from a VSS rail with a ptap
strip, PMOS stacks stand under a VDDA rail with an ntap strip, one NWell; devices of a stack share
diffusion, and each gate's NMOS and PMOS are joined by poly across a channel between the rows.
Nets between gates go up to Metal3 tracks at 0.66 um pitch, the latch nets and CKB nearest the
gates, CK over the VSS rail away from the latch nets (1.31 fF of CK coupling on QM at the minimum
pitch beside it; 0.37 fF now).  Every net is labelled with its schematic name, so the benches'
start state (QM, QMB, QS, QSB) binds in the extracted cell.  Wiring: 2.2-2.6 fF a latch node,
3.4 fF on CK, 21.9 fF in all (extracted, capacitance only: `signoff extract signoff/pd.toml pd`,
2026-12-22).  Pins are
inside the cell (ports on Metal1, D and CK on Metal3): the top level reaches them by via stacks.

