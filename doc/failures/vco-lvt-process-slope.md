# Ring: low-Vt pfets made the temperature slope follow the process

A test ring of low-Vt pfets (L = 0.35 um) and low-Vt nfets ran at a lower vring, but at a fixed current of 400 uA its frequency fell by 6.8, 7.7 and 8.9 % from -40 to 100 C at ss, tt and ff. A reference current tuned for tt would then leave about 1 % of drift at ss and ff. With regular-Vt pfets at L = 0.15 um and low-Vt nfets, at 700 uA, it rose by 5.0, 5.3 and 5.0 %, which one reference slope can cancel at every process. That is what the ring uses (exploratory decks with signoff's start-up file and an ideal current source).
