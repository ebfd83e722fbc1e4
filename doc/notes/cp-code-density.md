# Charge pump matching against the current code

The first pump shared one cascode and one pair of switches among all sixteen current units, while the replica had two units with its own cascode sized for code 7. The replica then matched the pump only at code 7. At code 15 the shared cascode needed more gate drive, the PMOS sources fell to 0.06 V across them, and the pump gave 94 uA up and 110 uA down instead of 160 uA. The mismatch at mid-supply was 16 % at typical.

We moved the cascode into every unit, so each unit and the replica run at the same density whatever the code, and we doubled the switches. The mismatch at mid-supply fell to 4.7 % at typical, with code 7 at 0.7 %. The rest comes from the shared switches, whose drop still doubles from code 7 to code 15, and from the cascode gates, which still come from a supply divider that does not track the devices. Both remain to be fixed, together with the slow corner, where the mismatch at mid-supply is 13.6 %.
