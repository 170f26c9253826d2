# rows of the record_tables tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 105
res = "low"
cap = "low"

[[spec]]
name = "s21"
figure = "sparam.s21_db"
min = 10
unit = "dB"

[[spec]]
name = "s21_aim"
figure = "sparam.s21_db"
min = 11
stretch = true
unit = "dB"

[[spec]]
name = "s21_hg"
figure = "sparam.s21_db"
at = {hg = 1}
min = 15
unit = "dB"

[[spec]]
name = "s11"
figure = "sparam.s11_db"
max = -8
unit = "dB"

[[spec]]
name = "s21_mismatch"
figure = "sparam.s21_db"
samples = 3
min = 10
unit = "dB"
