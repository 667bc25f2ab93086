* tgate cells: part of ideal_branch.spice
