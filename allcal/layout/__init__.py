"""Drawing of the cells, the array and the top cell, and their netlists."""
