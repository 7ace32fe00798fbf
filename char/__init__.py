"""Characteriser of the localclockcells flip-flops and dividers, and its Liberty writer."""
