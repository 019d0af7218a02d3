# lna_core's abstract: the pins on their own metal, every other shape under an obstruction
load lna_core
lef write ../lef/lna_core.lef -hide
quit -noprompt
