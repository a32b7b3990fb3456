namespace eval sequence {
    variable states {1 2 3 4 5}
}
