# Study commands of the comparator
