* sources only, as the ideal phases are
vextra extra 0 1
