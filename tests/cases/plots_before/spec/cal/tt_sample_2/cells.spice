* The cells of bench cal
* comparator
