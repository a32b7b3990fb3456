namespace eval sequence {
    variable states {0 1 2 3 4 5}
}
