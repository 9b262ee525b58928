Deck for the tests of run_deck.py
.include benches/fixture.spice
.param dcm=0 code=3 range=0
R1 a 0 1k
.control
optran 0 1 1 100n 10u 0
op
echo "psrr_1mhz_db = 61.5"
.endc
.end
