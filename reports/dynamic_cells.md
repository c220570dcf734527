# Dynamic cells after extraction (RC), from `python -m etchsizer check`

Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last
precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +
1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.

| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | margins tt, ss, ff, hold ff100 | failures |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | 27.1728 (17) | 113.4 / 159.1 | 212.0 / 298.9 | 79.31 / 63.29 | pass, pass, pass, pass | none |
| es_aog_d3l_1 | 28.7712 (18) | 128.2 / 185.2 | 283.3 / 391.0 | 100.82 / 80.11 | pass, pass, pass, pass | none |
| es_aog_dom_1 | 36.7632 (23) | 154.5 / 234.5 | 265.6 / 372.1 | 124.47 / 98.64 | pass, pass, pass, pass | none |
| es_or2p_d3l_1 | 27.1728 (17) | 186.7 / 244.6 | 351.8 / 469.8 | 107.45 / 83.59 | pass, pass, pass, pass | none |
| es_qmux_d3lci_1 | 36.7632 (23) | 166.8 / 243.5 | 354.2 / 492.0 | 120.83 / 96.21 | pass, pass, pass, pass | none |
| es_qmux_d3lin_1 | 41.5584 (26) | 159.7 / 234.8 | 199.5 / 275.7 | 125.02 / 100.54 | pass, pass, pass, pass | none |
| es_qmux_dom_1 | 52.7472 (33) | 155.2 / 233.9 | 567.7 / 792.8 | 160.23 / 123.14 | pass, pass, pass, pass | none |

Margin figures at ss (figure / limit): glitch = the node's worst level (lowest for an N-block, highest for the P-block) / the inverter's switching point (V); five-row wave = row 5 precharged after row 1's inputs fall / the stated precharge phase (ps).

- es_and2_d3l_1: glitch 1.5175 / 0.8355 V
- es_aog_d3l_1: glitch 1.5417 / 0.8387 V
- es_aog_dom_1: glitch 1.5543 / 0.8551 V
- es_or2p_d3l_1: glitch 0.1179 / 0.7566 V
- es_qmux_d3lci_1: glitch 1.5539 / 0.8387 V
- es_qmux_d3lin_1: glitch 1.5268 / 0.7801 V, wave 1467.9 / 1500.0 ps
- es_qmux_dom_1: glitch 1.532 / 0.8629 V
