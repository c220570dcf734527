# a row whose probe is met by the committed files (es_fill_1 is 1 site): the list must drop it
rows:
- {id: stale, issue: 14, what: "es_fill_1 width", target: "<= 1 sites", measured: "1 sites", command: "make views", date: "2026-12-16", probe: {kind: sites, cell: es_fill_1, max: 1}}
