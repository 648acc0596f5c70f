Committed sizing results, compared with the rebuilt ones. None is committed yet, the sizing is rebuilt in `build/sizing/`.
