# a pattern whose regex does not compile
- id: ci_60min
  brief: "and ends within 60 minutes."
  evidence:
    - pattern: {file: README.md, regex: 'held to 2 cores ([0-9]+ min'}
