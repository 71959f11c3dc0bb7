"""breakoutdq: one PAM-4 DQ pin at 12 GBd on ASAP7."""
