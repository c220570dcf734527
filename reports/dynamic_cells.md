# Dynamic cells after extraction (RC), from `python -m etchsizer check`

Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last
precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +
1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.

| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | margins tt, ss, ff, hold ff100 | failures |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | 27.1728 (17) | 113.2 / 158.3 | 212.6 / 298.8 | 79.27 / 63.29 | pass, pass, pass, pass | none |
| es_aog_d3l_1 | 28.7712 (18) | 127.3 / 184.8 | 283.1 / 390.8 | 100.83 / 80.16 | pass, pass, pass, pass | none |
| es_aog_dom_1 | 36.7632 (23) | 154.4 / 233.6 | 266.2 / 371.8 | 124.6 / 98.71 | pass, pass, pass, pass | none |
| es_or2p_d3l_1 | 27.1728 (17) | 185.0 / 243.2 | 351.3 / 469.1 | 107.24 / 83.6 | pass, pass, pass, pass | none |
| es_qmux_d3lci_1 | 36.7632 (23) | 165.9 / 242.6 | 353.9 / 491.9 | 120.49 / 96.15 | pass, pass, pass, pass | none |
| es_qmux_d3lin_1 | 41.5584 (26) | 159.3 / 233.8 | 200.4 / 275.3 | 124.54 / 100.4 | pass, pass, pass, pass | none |
| es_qmux_dom_1 | 52.7472 (33) | 154.4 / 233.3 | 568.4 / 792.4 | 160.17 / 123.23 | pass, pass, pass, pass | none |

Margin figures at ss (figure / limit): glitch = the node's worst level (lowest for an N-block, highest for the P-block) / the inverter's switching point (V); five-row wave = row 5 precharged after row 1's inputs fall / the stated precharge phase (ps).

- es_and2_d3l_1: glitch 1.5173 / 0.8357 V
- es_aog_d3l_1: glitch 1.5414 / 0.8389 V
- es_aog_dom_1: glitch 1.5539 / 0.8553 V
- es_or2p_d3l_1: glitch 0.1185 / 0.7564 V
- es_qmux_d3lci_1: glitch 1.5536 / 0.8389 V
- es_qmux_d3lin_1: glitch 1.5261 / 0.7799 V, wave 1467.7 / 1500.0 ps
- es_qmux_dom_1: glitch 1.5317 / 0.8627 V
