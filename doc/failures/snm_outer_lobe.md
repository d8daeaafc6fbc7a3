# Noise margin counted a region outside the butterfly

The first `scripts/snm.py` took the largest separation of the two rotated transfer curves over their whole shared span. Beyond the outer crossings the curves part again, so a pair with a single stable point, which has no margin, reported a positive one. The script now keeps only the region between the outer crossings and returns 0 when there are fewer than two. `tests/test_snm.py` holds that case.
