# one planted row: the release gate must refuse
rows:
- id: planted-figure
  issue: 11
  what: "a planted figure"
  target: "<= 1"
  measured: "2"
  command: "python -m etchsizer unmet"
  date: "2026-12-16"
