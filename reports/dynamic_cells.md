# Dynamic cells after extraction (RC), from `python -m etchsizer check`

Load 5 fF, input ramps 50 ps (0-100 %). Delay: worst input 50 %-50 % to Z. Precharge: the last
precharge input's 50 % to Z at 10 % (90 % for the P-block). Energy: one cycle (1 ns precharge +
1 ns evaluate) with every input evaluating, VPWR+VPB charge incl. the load.

| cell | area um2 (sites) | delay tt / ss ps | precharge tt / ss ps | energy tt / ss fJ | margins tt, ss, ff, hold ff100 | failures |
|---|---|---|---|---|---|---|
| es_and2_d3l_1 | 27.1728 (17) | None / None | None / None | None / None | FAIL, FAIL, FAIL, FAIL | none |
| es_aog_d3l_1 | 28.7712 (18) | None / None | None / None | None / None | FAIL, FAIL, FAIL, FAIL | none |
| es_aog_dom_1 | 33.5664 (21) | None / None | None / None | None / None | FAIL, FAIL, FAIL, FAIL | none |
| es_or2p_d3l_1 | 23.976 (15) | None / None | None / None | None / None | FAIL, FAIL, FAIL, FAIL | none |
| es_qmux_d3lci_1 | 36.7632 (23) | None / None | None / None | None / None | FAIL, FAIL, FAIL, FAIL | none |
| es_qmux_d3lin_1 | 36.7632 (23) | None / None | None / None | None / None | FAIL, FAIL, FAIL, FAIL | none |
| es_qmux_dom_1 | 44.7552 (28) | None / None | None / None | None / None | FAIL, FAIL, FAIL, FAIL | none |
