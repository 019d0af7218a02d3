# rows of the project's own, as signoff/dapwing.toml writes them
[[spec]]
name = "s22_hg"
figure = "sparam.s22_hg_db"
max = -10
unit = "dB"
