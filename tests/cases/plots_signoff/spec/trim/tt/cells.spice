* The cells of bench trim
* comparator, extracted by Magic
