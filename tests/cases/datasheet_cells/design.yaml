# the default section (issue 56's crafted datasheet folder)
filter: {}
