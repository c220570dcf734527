# a row whose measured value disagrees with the committed LEF (es_inv_1 is not 9 sites)
rows:
- {id: wrong-value, issue: 14, what: "es_inv_1 width", target: "<= 1 sites", measured: "9 sites", command: "make views", date: "2026-12-16", probe: {kind: sites, cell: es_inv_1, max: 1}}
