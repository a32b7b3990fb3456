set sizes [dict create
dict set sizes units 6
