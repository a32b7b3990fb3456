namespace eval sequence {
    variable states {1 2 three 4 5 6}
}
