"""Short committed reports under reports/, each naming the run that made it."""
