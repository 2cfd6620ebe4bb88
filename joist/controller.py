# ------------------------------------------------------------------
# controller.py : cycle model of joist_ctrl and its watchdog
# ------------------------------------------------------------------

RESET_CODE  = 0x80
TOP_CODE    = 255
WINDOW      = 8       # decisions averaged for the slave
HYSTERESIS  = 6       # eighths of an LSB
WINDOW_LSB  = 3       # steps from the average that keep lock
FAR_LSB     = 16      # steps from the average that restart the SAR
QUIET_EDGES = 4       # bus cycles without activity before ref_lost


class Controller:
    """ref8 domain, clocked on the ref8 falling edge.

    slave is the code the slave register takes, the lock code at the first
    lock and then the averaged code, without the delay of the phyupd
    handshake."""

    def __init__(self):
        self.rst_n = False
        self.sync = [False, False]
        self.activity = 0
        self.clear()

    def clear(self):
        self.restart()
        self.hold = False
        self.frozen = None
        self.slave = None
        self.window = [RESET_CODE] * WINDOW
        self.average = RESET_CODE
        self.fill_pending = False
        self.shift_pending = False

    # ------------------------------------------------------------------
    # asynchronous inputs
    # ------------------------------------------------------------------

    def freeze(self, carried):
        # Activity that has moved on means ref is already back, so the pulse is stale.
        if carried != self.activity % 8 or not self.sync[1]:
            return False
        self.hold = True
        self.frozen = carried
        return True

    def start_counting(self, code):
        self.rst_n = True
        self.sync = [True, True]
        self.mode = "count"
        self.code = code
        self.centred = False

    # ------------------------------------------------------------------
    # ref8 falling edge
    # ------------------------------------------------------------------

    def edge(self, decision, late=False):
        """late: the ref8 high phase before this edge held a whole bus_clk
        period (see stretched), so the sample edge may have come late."""
        if not self.rst_n:
            self.sync = [False, False]
            self.activity = 0
            self.clear()
            return

        active = self.sync[1]
        self.sync = [True, self.sync[0]]
        if not active:
            return

        # hold counts only while the freeze carries the present count
        holding = self.hold and self.frozen == self.activity % 8
        self.hold = False
        self.activity += 1
        code_before, lock_before = self.code, self.lock
        centre = code_before if self.fill_pending else self.average

        if holding:
            # The first decision after ref returns may have sampled a stopped
            # clock. A loss in the SAR starts the search again.
            self.previous = None
            self.lock = False
            if self.mode == "sar":
                self.restart()
        elif late:
            pass
        elif self.mode == "sar":
            self.search(decision)
        else:
            self.count(decision, centre)

        self.follow(code_before)
        self.fill_pending = self.lock and not lock_before
        self.shift_pending = self.lock and lock_before
        if self.fill_pending and self.slave is None:
            self.slave = self.code

    def restart(self):
        self.mode = "sar"
        self.code = RESET_CODE
        self.bit = 7
        self.previous = None
        self.lock = False
        self.centred = False
        self.range_low = False
        self.range_high = False

    def search(self, decision):
        if not decision:
            self.code &= ~(1 << self.bit)
        if self.bit == 0:
            self.mode = "count"
            self.previous = None
            return
        self.bit -= 1
        self.code |= 1 << self.bit

    def count(self, decision, centre):
        previous, self.previous = self.previous, decision
        if previous is None:
            return

        agree = decision == previous
        self.range_high = agree and decision == 1 and self.code == TOP_CODE
        self.range_low = agree and decision == 0 and self.code == 0
        if self.range_high or self.range_low:
            self.lock = False
            return

        if not agree:
            self.lock = True
            self.centred = True
            return

        # Lock is lost only when a step leaves the window around the average,
        # and a walk far beyond it restarts the SAR. The offset wraps at 8
        # bits as in the RTL.
        self.code += 1 if decision else -1
        offset = (self.code - centre + 128) % 256 - 128
        if abs(offset) > WINDOW_LSB:
            self.lock = False
        if self.centred and abs(offset) > FAR_LSB:
            self.restart()

    # ------------------------------------------------------------------
    # averaging window, one edge behind the code
    # ------------------------------------------------------------------

    def follow(self, code):
        if self.fill_pending:
            self.window = [code] * WINDOW
            self.average = code
        elif self.shift_pending:
            self.window = self.window[1:] + [code]
            total = sum(self.window)
            if abs(total - WINDOW * self.average) >= HYSTERESIS:
                self.average = (total + WINDOW // 2) // WINDOW
        else:
            return
        if self.slave is not None:
            self.slave = self.average


def stretched(rise_ps, fall_ps, bus_edge_ps, bus_period_ps):
    """True when the ref8 high phase from rise_ps to fall_ps holds two bus_clk
    edges of one kind, a whole bus period. bus_edge_ps is any rising edge."""
    if not fall_ps > rise_ps or not bus_period_ps > 0:
        raise ValueError(f"no high phase from {rise_ps} to {fall_ps} ps with a bus period of {bus_period_ps} ps")
    for first in (bus_edge_ps, bus_edge_ps + bus_period_ps / 2):
        periods = (rise_ps - first) // bus_period_ps + 1
        edge = first + periods * bus_period_ps
        if edge + bus_period_ps < fall_ps:
            return True
    return False


class Watchdog:
    """bus_clk domain: ref_lost after QUIET_EDGES cycles with no activity."""

    def __init__(self):
        self.stages = [0, 0]
        self.seen = 0
        self.armed = False
        self.quiet = 0
        self.ref_lost = False

    def edge(self, activity):
        synced = self.stages[1]
        self.stages = [activity % 8, self.stages[0]]

        if synced != self.seen:
            self.seen = synced
            self.armed = True
            self.quiet = 0
            self.ref_lost = False
            return None

        if not self.armed or self.ref_lost:
            return None
        self.quiet += 1
        if self.quiet < QUIET_EDGES:
            return None
        self.ref_lost = True
        return self.seen
