# an item with no evidence could never be told built or not
- id: memories
  brief: "memories also pass a transistor-level write-and-read pattern test"
  evidence: []
