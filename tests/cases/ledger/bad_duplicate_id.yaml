# the same id twice: the second would shadow the first in the unmet list
- id: a_cmfb
  brief: "CMFB,"
  evidence:
    - row: dda.cm_err
- id: a_cmfb
  brief: "CMFB,"
  evidence:
    - row: dda.cm_pm
