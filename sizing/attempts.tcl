# sizings tried before the drawn one; each overrides entries of sizing/sizes.tcl
set attempts {
    {name 1 stack {w 10 l 4 lc 1} stacks_per_unit 100 stacks_reference 10}
    {name 2 stack {w 10 l 4 lc 1} stacks_per_unit 50 stacks_reference 5}
    {name 3 stack {w 10 l 4 lc 1} stacks_per_unit 30 stacks_reference 3}
    {name 4 stack {w 10 l 4 lc 1 fingers 4} stacks_per_unit 20 stacks_reference 2}
    {name 5 stack {w 10 l 4 lc 2} stacks_per_unit 50 stacks_reference 5}
    {name 6 stack {w 10 l 4 lc 2} stacks_per_unit 40 stacks_reference 4}
}
