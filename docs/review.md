# gomlink: design review table

The findings of the plan's design review (R1 to R11) and of its second reading (C1, C2), each with
the test or run that shows it closed, or why it is not closed yet. "Run" means a `signoff sim` or
`signoff run` of the named bench on the schematic; the figures are in the README's results table and
the datasheet, with the run that made them.

| # | finding | what the design does | shown by | status |
|---|---|---|---|---|
REVIEW_ROWS
