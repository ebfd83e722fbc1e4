# Output buffer duty at the slow corner

The first buffer used equal PMOS and NMOS fins in every stage. In the obuf bench at ss (SS, 0.665 V, 125 C) the duty was 46.2 % at clkp and 45.4 % at clkn, with 5.8 ps of skew, against 47 % to 53 %. At tt it was 48.5 % and 48.4 %.

Both outputs lost high time together, so the error was not a difference between the paths. The drivers' rise into 20 fF was slower than their fall, and both outputs crossed mid-supply late on the way up. A weaker PMOS at the hot slow corner made it worse.

We set the ratio of the drivers and of the inner stages apart. The drivers at 5 to 4 set where the two outputs cross, and the inner stages at 3 to 2 set the difference between the paths. We also added a third cross-coupled pair between the two outputs. Over the obuf bench at tt, ss and ff, and at ss -40 C, ff 125 C and tt at both temperature ends, the duty now stays between 49.6 % and 51.1 % and the skew below 1.5 ps.
