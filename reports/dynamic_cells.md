# Dynamic cells after extraction (RC), from `python -m etchsizer check`

Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last
precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +
1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.

| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | margins tt, ss, ff, hold ff100 | failures |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | 27.1728 (17) | 101.8 / 141.5 | 187.8 / 265.9 | 70.84 / 56.61 | pass, pass, pass, pass | none |
| es_aog_d3l_1 | 28.7712 (18) | 112.1 / 161.6 | 247.0 / 340.9 | 88.24 / 70.49 | pass, pass, pass, pass | none |
| es_aog_dom_1 | 36.7632 (23) | 131.4 / 198.1 | 228.4 / 321.5 | 107.29 / 85.51 | pass, pass, pass, pass | none |
| es_or2p_d3l_1 | 27.1728 (17) | 163.1 / 214.6 | 321.5 / 428.1 | 96.06 / 74.94 | pass, pass, pass, pass | none |
| es_qmux_d3lci_1 | 36.7632 (23) | 141.5 / 206.1 | 296.6 / 413.6 | 102.59 / 82.35 | pass, pass, pass, pass | none |
| es_qmux_d3lin_1 | 41.5584 (26) | 139.0 / 203.8 | 174.5 / 240.7 | 108.66 / 88.12 | pass, pass, pass, pass | none |
| es_qmux_dom_1 | 52.7472 (33) | 128.2 / 191.8 | 467.5 / 654.0 | 134.86 / 105.46 | pass, pass, pass, pass | none |

Margin figures at ss (figure / limit): glitch = the node's worst level (lowest for an N-block, highest for the P-block) / the inverter's switching point (V); five-row wave = row 5 precharged after row 1's inputs fall / the stated precharge phase (ps).

- es_and2_d3l_1: glitch 1.5469 / 0.8357 V
- es_aog_d3l_1: glitch 1.527 / 0.8389 V
- es_aog_dom_1: glitch 1.5385 / 0.8553 V
- es_or2p_d3l_1: glitch 0.1284 / 0.7564 V
- es_qmux_d3lci_1: glitch 1.5353 / 0.8389 V
- es_qmux_d3lin_1: glitch 1.5169 / 0.7799 V, wave 1277.1 / 1500.0 ps
- es_qmux_dom_1: glitch 1.5092 / 0.8627 V
