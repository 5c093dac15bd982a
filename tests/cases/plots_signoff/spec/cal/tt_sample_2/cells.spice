* The cells of bench cal
* comparator, extracted by Magic
