namespace eval sequence {
    variable states {3 1 4 6 2}
}
