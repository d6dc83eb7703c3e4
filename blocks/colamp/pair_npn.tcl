package require hoptile

# Four devices a side in common centroid, one emitter each: the kit gives every instance its
# own area mismatch, so the offset falls with the device count and not with Nx.
hop::pair npn13G2 -name pair_npn -nx 1 -pattern ABBAABBA -dummies 1 -guard ptap
hop::guardring -around pair_npn -type ntap -closed
