# Planted for tests/test_ci_summary.py (ETCHSIZER_UNMET_FILE of an inner run): rows that name failing tests.
rows:
- id: planted-failing
  issue: 11
  what: "a planted figure that is not met"
  target: "met"
  measured: "not met"
  command: "pytest tests/cases/ci_summary/planted_listed.py"
  date: "2026-12-18"
  tests: ["tests/cases/ci_summary/planted_listed.py::test_listed_and_failing"]
- id: planted-passing
  issue: 11
  what: "a planted row whose test passes"
  target: "met"
  measured: "not met"
  command: "pytest tests/cases/ci_summary/planted_listed.py"
  date: "2026-12-18"
  tests: ["tests/cases/ci_summary/planted_listed.py::test_listed_but_passing"]
