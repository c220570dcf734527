rows:
- id: bad-key
  issue: 11
  what: "a misspelt key"
  target: "<= 1"
  measurd: "2"
  measured: "2"
  command: "python -m etchsizer unmet"
  date: "2026-12-16"
