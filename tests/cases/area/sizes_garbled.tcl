source sizing/sizes.tcl
dict set sizes stacks_per_unit forty
