# Planted faults

Deliberate test bug patches that signoff applies to a copy of the project, one per [[fault]] entry. None are planted yet.
