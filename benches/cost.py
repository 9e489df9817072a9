"""The CPU that a bench spent, printed as its last line, to keep the sign-off run's budget in view."""
import atexit
import resource


def print_cpu():
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        r = resource.getrusage(who)
        used += r.ru_utime + r.ru_stime
    print(f"# CPU of this bench and what it ran: {used / 60:.1f} minutes", flush=True)


def report_at_exit():
    atexit.register(print_cpu)
