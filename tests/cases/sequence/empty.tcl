namespace eval sequence {
    variable states {}
}
