# Dynamic cells after extraction (RC), from `python -m etchsizer check`

Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last
precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +
1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.

| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | margins tt, ss, ff, hold ff100 | failures |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | 14.3856 (9) | 102.5 / 142.1 | 188.5 / 267.4 | 72.08 / 57.66 | pass, pass, pass, pass | none |
| es_aog_d3l_1 | 17.5824 (11) | 115.9 / 166.4 | 250.5 / 347.6 | 90.59 / 72.5 | pass, pass, pass, pass | none |
| es_aog_dom_1 | 30.3696 (19) | 144.0 / 217.4 | 254.4 / 357.4 | 116.78 / 93.19 | pass, pass, pass, pass | none |
| es_or2p_d3l_1 | 17.5824 (11) | 160.7 / 209.8 | 312.8 / 415.8 | 92.78 / 72.24 | pass, pass, pass, pass | none |
| es_qmux_d3lci_1 | 25.5744 (16) | 130.7 / 191.8 | 470.0 / 668.0 | 90.93 / 72.24 | pass, pass, pass, pass | none |
| es_qmux_d3lin_1 | 25.5744 (16) | 159.5 / 238.9 | 210.4 / 298.8 | 65.47 / 52.57 | pass, pass, pass, pass | none |
| es_qmux_dom_1 | 31.968 (20) | 151.7 / 234.2 | 416.6 / 587.2 | 119.23 / 94.46 | pass, pass, pass, pass | none |

Margin figures at ss (figure / limit): glitch = the node's worst level (lowest for an N-block, highest for the P-block) / the inverter's switching point (V); five-row wave = row 5 precharged after row 1's inputs fall / the stated precharge phase (ps).

- es_and2_d3l_1: glitch 1.5417 / 0.8356 V (pass), wave not applicable, charge sharing pass
- es_aog_d3l_1: glitch 1.5268 / 0.8353 V (pass), wave not applicable, charge sharing not applicable
- es_aog_dom_1: glitch 1.548 / 0.8504 V (pass), wave not applicable, charge sharing pass
- es_or2p_d3l_1: glitch 0.1163 / 0.7517 V (pass), wave not applicable, charge sharing not applicable
- es_qmux_d3lci_1: glitch 1.5368 / 0.828 V (pass), wave not applicable, charge sharing pass
- es_qmux_d3lin_1: glitch 1.5014 / 0.816 V (pass), wave 1418.1 / 1500.0 ps (pass), charge sharing pass
- es_qmux_dom_1: glitch 1.5451 / 0.8593 V (pass), wave not applicable, charge sharing pass

## The sizing loop's box (`sizing/size.py: variables`, `spans`)

Per device group: the per-finger width range (rule table and template), the finger counts, the total width of each finger count, and the longest run of them with no gap over 10% (target: a span of at least 1:3). Groups are named by their size file keys (pd pull-down, pre precharge, foot, pu pull-up, keep keeper, invp/invn output inverter).

| cell | group | w per finger um | fingers | total width um by finger count | longest run um | span |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | invn | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_and2_d3l_1 | invp | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_and2_d3l_1 | keep | 0.7-0.865; l 0.5-2 um | 1-1 | 0.7-0.865 | 0.7-0.865 | 1:1.24 |
| es_and2_d3l_1 | pd | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_and2_d3l_1 | pre | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_aog_d3l_1 | invn | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_aog_d3l_1 | invp | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_aog_d3l_1 | keep | 0.7-0.865; l 0.5-2 um | 1-1 | 0.7-0.865 | 0.7-0.865 | 1:1.24 |
| es_aog_d3l_1 | pd | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_aog_d3l_1 | pre | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_aog_dom_1 | foot | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_aog_dom_1 | invn | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_aog_dom_1 | invp | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_aog_dom_1 | keep | 0.7-0.865; l 0.5-2 um | 1-1 | 0.7-0.865 | 0.7-0.865 | 1:1.24 |
| es_aog_dom_1 | pd | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_aog_dom_1 | pre | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_or2p_d3l_1 | invn | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_or2p_d3l_1 | invp | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_or2p_d3l_1 | keep | 0.7-0.745; l 0.5-2 um | 1-1 | 0.7-0.745 | 0.7-0.745 | 1:1.06 |
| es_or2p_d3l_1 | pre | 0.7-0.745 | 1-1 | 0.7-0.745 | 0.7-0.745 | 1:1.06 |
| es_or2p_d3l_1 | pu | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_qmux_d3lci_1 | invn | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_qmux_d3lci_1 | invp | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_qmux_d3lci_1 | keep | 0.7-0.865; l 0.5-2 um | 1-1 | 0.7-0.865 | 0.7-0.865 | 1:1.24 |
| es_qmux_d3lci_1 | pd | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_qmux_d3lci_1 | pre | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_qmux_d3lin_1 | invn | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_qmux_d3lin_1 | invp | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_qmux_d3lin_1 | keep | 0.7-0.865; l 0.5-2 um | 1-1 | 0.7-0.865 | 0.7-0.865 | 1:1.24 |
| es_qmux_d3lin_1 | pd | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_qmux_d3lin_1 | pre | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_qmux_dom_1 | foot | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_qmux_dom_1 | invn | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_qmux_dom_1 | invp | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |
| es_qmux_dom_1 | keep | 0.7-0.865; l 0.5-2 um | 1-1 | 0.7-0.865 | 0.7-0.865 | 1:1.24 |
| es_qmux_dom_1 | pd | 0.7-0.745 | 1-3 | 0.7-0.745, 1.4-1.49, 2.1-2.235 | 0.7-0.745 | 1:1.06 |
| es_qmux_dom_1 | pre | 0.7-0.985 | 1-3 | 0.7-0.985, 1.4-1.97, 2.1-2.955 | 1.4-2.955 | 1:2.11 |

## Before and after: this run beside commit 8884de3 (its committed dynamic_cells report)

| cell | sites before -> now | delay tt ps before -> now | precharge tt ps before -> now | energy tt fJ before -> now |
|---|---|---|---|---|
| es_and2_d3l_1 | 9 -> 9 | 102.5 -> 102.5 | 188.5 -> 188.5 | 72.08 -> 72.08 |
| es_aog_d3l_1 | 11 -> 11 | 115.9 -> 115.9 | 250.5 -> 250.5 | 90.59 -> 90.59 |
| es_aog_dom_1 | 19 -> 19 | 144.0 -> 144.0 | 254.4 -> 254.4 | 116.78 -> 116.78 |
| es_or2p_d3l_1 | 11 -> 11 | 160.7 -> 160.7 | 312.8 -> 312.8 | 92.78 -> 92.78 |
| es_qmux_d3lci_1 | 18 -> 16 | 135.1 -> 130.7 | 289.3 -> 470.0 | 98.37 -> 90.93 |
| es_qmux_d3lin_1 | 19 -> 16 | 138.0 -> 159.5 | 173.2 -> 210.4 | 108.07 -> 65.47 |
| es_qmux_dom_1 | 33 -> 20 | 128.2 -> 151.7 | 467.5 -> 416.6 | 134.86 -> 119.23 |
