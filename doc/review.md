# Review table

One line per finding of the first design review of the plan (DR-1 to DR-8): the test or run that
shows it, its status and its latest figure. Figures are from schematic runs: the whole `signoff run` of CI on a clean
clone, 2026-12-22, and single-bench `signoff sim` runs of that day where a line says so;
nothing is drawn or extracted yet. The cases of the second review of the plan are in the design
review page under doc.

| finding | test or run | status | latest figure |
|---|---|---|---|
| DR-1 power of the rest of the ring | `cdc` prints power per block beside power_uw | shown at tt | 1.95 uW worst of three sensor values (rings, legs and buffers 1.66, bias 0.27, pd 0.02, shifters' VDDA side 0.003); cdc, tt |
| DR-2 resolution budget split | the `model` bench's error split beside enob_bits | not built yet (the model comes later); listed as pending | none |
| DR-3 three-sigma room in the DCO's loads | a detuned-lock make target (cap wcs at 1.0 pF, cap bcs at 1.5 pF, SCO detuned by +-3 sigma) | not built yet; listed as pending | none |
| DR-4 mismatch from unsized devices | `match` (sigma over 30 seeded samples); the one-at-a-time contributors outside CI are not run yet (listed as pending) | mismatch row met at tt; contributors open | sigma 0.92 % over 30 seeded samples (limit 2 %); match, tt |
| DR-5 untimed loop transient; a model fault | CI prints wall time per bench; one closed-loop run timed first | open: one closed-loop run takes 15-22 min on one thread, over the 8 minutes the plan allowed (failure log); the whole CI run took 2934 s against the 30 minutes aimed at; the model fault comes with the model (listed) | 908-1323 s per closed-loop run (signoff sim, slow_cold and fast_hot); 1892-2105 s inside the CI run |
| DR-6 shared bias lines couple the rings | `cdc` prints the closed-loop minus open-loop DCO period | shown at every corner: each ring has its own legs from its own mirrored reference | -1.2 to -1.8 ns at tt, -2.8 to -3.4 ns at slow_cold, -0.5 to -0.9 ns at fast_hot, on 1.6-3.7 us (under 0.1 %); cdc |
| DR-7 open sensor folds into a valid code | `make open-sensor` (schematic, outside CI, 2026-12-22); the decimator's `locked` flag comes with the RTL | run once: the code beats mid-scale, so the fault is real in the circuit; the flag that must catch it is not built yet (listed) | mean 0.500, 96 slips, 896 SCO edges per 512 DCO cycles; open_sensor, tt |
| DR-8 first words after reset | the decimator's bench | not built yet (the RTL comes later); listed as pending | none |
