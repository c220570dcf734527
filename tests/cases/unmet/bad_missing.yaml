rows:
- {id: no-target, issue: 11, what: "a row without its target", measured: "not built"}
