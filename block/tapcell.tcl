tapcell -distance 14 -tapcell_master tap_1
