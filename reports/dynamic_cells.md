# Dynamic cells after extraction (RC), from `python -m etchsizer check`

Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last
precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +
1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.

| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | margins tt, ss, ff, hold ff100 | failures |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | 14.3856 (9) | 102.5 / 142.1 | 188.5 / 267.4 | 72.08 / 57.66 | pass, pass, pass, pass | none |
| es_aog_d3l_1 | 28.7712 (18) | 112.1 / 161.6 | 247.0 / 340.9 | 88.25 / 70.49 | pass, pass, pass, pass | none |
| es_aog_dom_1 | 36.7632 (23) | 131.5 / 198.1 | 228.4 / 321.5 | 107.3 / 85.51 | pass, pass, pass, pass | none |
| es_or2p_d3l_1 | 17.5824 (11) | 160.7 / 209.8 | 312.8 / 415.8 | 92.78 / 72.24 | pass, pass, pass, pass | none |
| es_qmux_d3lci_1 | 36.7632 (23) | 141.5 / 206.1 | 296.6 / 413.7 | 102.59 / 82.35 | pass, pass, pass, pass | none |
| es_qmux_d3lin_1 | 41.5584 (26) | 139.1 / 203.8 | 174.5 / 240.7 | 108.67 / 88.12 | pass, pass, pass, pass | none |
| es_qmux_dom_1 | 52.7472 (33) | 128.2 / 191.8 | 467.5 / 654.0 | 134.86 / 105.46 | pass, pass, pass, pass | none |

Margin figures at ss (figure / limit): glitch = the node's worst level (lowest for an N-block, highest for the P-block) / the inverter's switching point (V); five-row wave = row 5 precharged after row 1's inputs fall / the stated precharge phase (ps).

- es_and2_d3l_1: glitch 1.5417 / 0.8356 V
- es_aog_d3l_1: glitch 1.527 / 0.8389 V
- es_aog_dom_1: glitch 1.5385 / 0.8553 V
- es_or2p_d3l_1: glitch 0.1163 / 0.7517 V
- es_qmux_d3lci_1: glitch 1.5353 / 0.8389 V
- es_qmux_d3lin_1: glitch 1.5169 / 0.7799 V, wave 1277.2 / 1500.0 ps
- es_qmux_dom_1: glitch 1.5092 / 0.8627 V

## Before and after: this run beside commit 9836b23 (its committed dynamic_cells report)

| cell | sites before -> now | delay tt ps before -> now | precharge tt ps before -> now | energy tt fJ before -> now |
|---|---|---|---|---|
| es_and2_d3l_1 | 17 -> 9 | 101.8 -> 102.5 | 187.8 -> 188.5 | 70.84 -> 72.08 |
| es_aog_d3l_1 | 18 -> 18 | 112.1 -> 112.1 | 247.0 -> 247.0 | 88.24 -> 88.25 |
| es_aog_dom_1 | 23 -> 23 | 131.4 -> 131.5 | 228.4 -> 228.4 | 107.29 -> 107.3 |
| es_or2p_d3l_1 | 17 -> 11 | 163.1 -> 160.7 | 321.5 -> 312.8 | 96.06 -> 92.78 |
| es_qmux_d3lci_1 | 23 -> 23 | 141.5 -> 141.5 | 296.6 -> 296.6 | 102.59 -> 102.59 |
| es_qmux_d3lin_1 | 26 -> 26 | 139.0 -> 139.1 | 174.5 -> 174.5 | 108.66 -> 108.67 |
| es_qmux_dom_1 | 33 -> 33 | 128.2 -> 128.2 | 467.5 -> 467.5 | 134.86 -> 134.86 |
