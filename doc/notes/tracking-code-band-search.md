# Ring runs: the tracking code did not follow the logic's band search

The fine-kick runs and the fine DAC's linearity run are made at the code that the logic trains
to near 4 GHz. Their first version took the band whose frequency at the search's fine code 256
lay nearest 4 GHz, as the model's code_for does, which gave band 12, fine 243 at tt. The logic's
band search sets the band bits from the top down at fine 256 and keeps each while the ring stays
at or below the target, so it ends on the highest band that does, band 11, and the lanes at tt,
ss and ff trained to bands 11, 12 and 11. blocks_sims.tracking_code now follows the search, with
a test of a table where the nearest band and the searched one differ.
