namespace eval sequence {
    variable states [exec echo 1 2 3 4 5 6]
}
