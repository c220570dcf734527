rows:
- {id: twice, issue: 11, what: "one", target: "x", measured: "not built"}
- {id: twice, issue: 11, what: "two", target: "x", measured: "not built"}
