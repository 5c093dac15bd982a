* The cells of bench channel
* comparator, extracted by Magic
