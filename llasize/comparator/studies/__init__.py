# Study commands of the comparator, run outside CI by hand
