* One circuit written as binary and ASCII raw files, each holding an OP, an AC and a transient plot
vsupply supply 0 dc 1 ac 1 sin(0 0.5 1e9)
rseries supply out 50
rload out 0 50
cload out 0 1p
.options num_threads=1
.control
op
ac lin 5 1e9 2e9
tran 50p 2n
set filetype=binary
write forms_binary.raw op1.all ac1.all tran1.all
set filetype=ascii
write forms_ascii.raw op1.all ac1.all tran1.all
.endc
.end
