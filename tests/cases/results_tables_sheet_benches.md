# Test sheet

## 1 Results

<!-- generated: results-case -->
stale table
<!-- end: results-case -->

## 2 Supply current

<!-- generated: supply -->
stale supply table
<!-- end: supply -->

## 3 Amplitude detector

<!-- generated: detector -->
stale detector table
<!-- end: detector -->

## 4 Self-test

<!-- generated: selftest-counts -->
stale self-test table
<!-- end: selftest-counts -->

Text below the tables stays.
