# no rows, so the placer is free
