namespace eval sequence {
    variable units {1 2 3 4 5 6}
}
