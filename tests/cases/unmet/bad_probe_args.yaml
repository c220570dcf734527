rows:
- {id: bad-probe-args, issue: 14, what: "a sites probe without its limit", target: "x", measured: "4 sites", command: "make views", date: "2026-12-16", probe: {kind: sites, cell: es_inv_1}}
