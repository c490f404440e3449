# Made-up causes for the wire-load tests
[causes]
static_phase = "Made-up cause of the test case."
