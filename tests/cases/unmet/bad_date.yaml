rows:
- id: bad-date
  issue: 11
  what: "a figure with a date that is not a date"
  target: "<= 1"
  measured: "2"
  command: "python -m etchsizer unmet"
  date: "last week"
