# Test sheet

## 1 Results

Text above the table stays.

<!-- generated: results-case -->
stale table
<!-- end: results-case -->

Text below the table stays.
