* three codes of the dnl deck
.control
foreach code -1 0 1
end
.endc
