* run at ss, 1.71 V, -20 C, res high, cap high
