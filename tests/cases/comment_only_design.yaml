# Case c-03: a design file holding only this comment line, no `filter:` section.
