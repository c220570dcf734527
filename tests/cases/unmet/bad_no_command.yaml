rows:
- id: no-command
  issue: 11
  what: "a measured figure without the command that measured it"
  target: "<= 1"
  measured: "2"
  date: "2026-12-16"
