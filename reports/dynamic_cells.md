# Dynamic cells after extraction (RC), from `python -m etchsizer check`

Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last
precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +
1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.

| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | margins tt, ss, ff, hold ff100 | failures |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | 27.1728 (17) | 113.4 / 159.1 | 212.0 / 298.9 | 79.31 / 63.29 | pass, pass, pass, pass | none |
| es_aog_d3l_1 | 28.7712 (18) | 128.2 / 185.2 | 283.3 / 391.0 | 100.82 / 80.11 | pass, pass, pass, pass | none |
| es_aog_dom_1 | 36.7632 (23) | 154.5 / 234.5 | 265.6 / 372.1 | 124.47 / 98.64 | pass, pass, pass, pass | none |
| es_or2p_d3l_1 | 27.1728 (17) | 186.5 / 244.4 | 352.4 / 470.3 | 107.3 / 83.47 | pass, pass, pass, pass | none |
| es_qmux_d3lci_1 | 36.7632 (23) | 167.0 / 243.5 | 354.3 / 491.9 | 120.6 / 96.02 | pass, pass, pass, pass | none |
| es_qmux_d3lin_1 | 41.5584 (26) | 159.5 / 234.4 | 200.2 / 276.2 | 124.7 / 100.26 | pass, pass, pass, pass | none |
| es_qmux_dom_1 | 54.3456 (34) | 150.5 / 226.5 | 556.2 / 775.8 | 155.91 / 120.09 | pass, pass, pass, pass | none |

Margin figures at ss (figure / limit): glitch = the node's worst level (lowest for an N-block, highest for the P-block) / the inverter's switching point (V); five-row wave = row 5 precharged after row 1's inputs fall / the stated precharge phase (ps).

- es_and2_d3l_1: glitch 1.5175 / 0.8355 V
- es_aog_d3l_1: glitch 1.5417 / 0.8387 V
- es_aog_dom_1: glitch 1.5543 / 0.8551 V
- es_or2p_d3l_1: glitch 0.1168 / 0.7566 V
- es_qmux_d3lci_1: glitch 1.5539 / 0.8387 V
- es_qmux_d3lin_1: glitch 1.5268 / 0.7801 V, wave 1469.5 / 1500.0 ps
- es_qmux_dom_1: glitch 1.5315 / 0.8629 V
