made-up file of a test run tree
