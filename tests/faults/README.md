Planted-fault patches, each applied to a copy by a test and starting with the words 'deliberate test bug'. The first, `az_switch_open.patch`, comes with the offset bench.
