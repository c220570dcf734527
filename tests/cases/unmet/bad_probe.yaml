rows:
- {id: bad-probe, issue: 14, what: "a probe of no known kind", target: "x", measured: "not built", probe: {kind: nosuchprobe}}
