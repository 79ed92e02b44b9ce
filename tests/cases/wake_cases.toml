# Recorded traces of the macro bench, each described by what departs from a clean run; tests/test_wake.py draws
# the trace from its description. Reads are counted from 0 within a sequence (0 to 23).

[first_read]
# every read right from the first
wake_ns = 8.0
errors = 0

[late_wake]
# the second sequence reads wrong until read 10, 108 ns after SLEEP falls, past the 100 ns limit
wrong = [[1, 0], [1, 1], [1, 2], [1, 3], [1, 4], [1, 5], [1, 6], [1, 7], [1, 8], [1, 9]]
wake_ns = 108.0
errors = 0

[never_good]
# the first sequence's last read is wrong, so no read comes good: the read window plus one cycle
wrong = [[0, 23]]
wake_ns = 250.0
errors = 1

[third_pass_bit]
# one bit wrong in read 20, in the third pass
wrong = [[0, 20]]
wake_ns = 218.0
errors = 1

[stray_above]
# word line 3 up to 21 % of VDDA for 1 ns in a cycle that addresses word 5
stray = [3, 0.21]
wake_ns = 8.0
wl_strays = 1

[stray_below]
stray = [3, 0.19]
wake_ns = 8.0
wl_strays = 0
