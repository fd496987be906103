Design review of the plan: cases of the second review
=====================================================

The project's own review table (the findings DR-1 to DR-8 of the first review, with the test or
run that shows each) stands in the review table under docs.  This page keeps the cases of the
second review of the plan that held for the plan, in the project's words, and what became of
each.  Status: built and shown, not built yet (with the part that carries it), or open.

Case 1: each ring's own bias legs are a noise source the resolution budget left out
----------------------------------------------------------------------------------

The resolution budget takes period jitter from the starving devices alone.  Each ring also has
its own legs (the NMOS diode on IREF, the NMOS mirror leg and the PMOS diode) and the bias
block's output device that feeds them.  Their noise moves every stage of that ring together and
is independent between the two rings, so it does not cancel in the ratio, and a leg diode much
smaller than the devices it mirrors to has a larger relative flicker power.  The case holds for
the plan: the model's noise terms must include it.

What became of it: the model is not built yet.  Its description (the loop model's page under
model) now carries the rule: a frequency term common to all stages of a ring, independent between
rings, from .noise of that ring's legs and of its bias output device.  The case stands in the
pending list until the model bench takes the term from the .noise runs.  In the first-cut
rings the NMOS leg diode is twelve 1.25/10 um devices in series (150 um2) against 19 um2 for the stage-1 starving NMOS, so its
relative flicker power is lower than the plan's example assumed; the number that matters comes
from the .noise runs the model will make, and none was run here.

Case 2: coupling between the interleaved rings is only ever simulated on one block
---------------------------------------------------------------------------------

The layout interleaves the two rings' devices common-centroid, yet the extracted pair would only
get a row of its own, while lock, rise, agreement and the closed-minus-open check run on the
schematic, which has no ring-to-ring capacitance.  Locked, the rings keep a fixed phase that
depends on the code, so such coupling shifts the transfer by a code-dependent amount and need not
cancel as a fixed delay would; a few femtofarads over several nodes can approach the agreement
limit.  The case holds for the plan.

What became of it: nothing is drawn yet.  The layout's description (the layout page) now carries
the rule: once drawn, the closed-loop cdc bench also runs with the extracted osc_pair and pd,
held to the same lock, rise and agreement limits, and the model's periods are taken with one ring
running at a time.  The case stands in the pending list until the layouts exist.  No coupled
schematic run was made in this issue.
