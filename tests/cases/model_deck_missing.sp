* missing include case
.include tests/cases/no_such_part.spice
.end
