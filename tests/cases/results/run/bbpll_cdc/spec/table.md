| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors: power | at most 2.5 | x | uW | x | x | x | met on the schematic |
| transistors: least rise | at least 1 | x | counts of 128 | x | x | x | met on the schematic |
| transistors: supply shift | at most 1 | x | % FS | x | x | x | met on the schematic |
| transistors, mismatch: sigma | at most 2 | x | % | x | x | x | met on the schematic |
| model: ENOB | at least 8 | x | bits | x | x | x | met on the schematic |
| model: as enob | at least 10 | x | bits | x | x | x | missed on the schematic (stretch) |
| logic: words off | at most 0 | x | words | x | x | x | met |
| transistors: restart | at most 100 | x | us | x | x | x | missed on the schematic |
