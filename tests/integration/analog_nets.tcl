# the macro's analog nets are wires from pin to pin
set_dont_touch [get_nets {inp inn outp outn}]
