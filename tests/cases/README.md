Inputs written for the tests. The current tests write theirs into pytest's temporary folders.
