from numba import int64, njit
from numba.experimental import jitclass

from ostrel.model.logic.bits import unsigned
from ostrel.model.logic.package import (ACQUIRE_LIMIT, ACQUIRE_SETTLE, ST_ACQUIRE, ST_ALIGN, ST_BAND_SEARCH,
                                        ST_FAILURE, ST_MEDIUM_SEARCH, ST_PRESET_WAIT, ST_RESET, ST_TRACK)


@njit
def wait_last(preset_wait):
    # the shortest preset wait is two cycles
    return 1 if preset_wait == 0 else preset_wait


@jitclass([("state", int64), ("wait_count", int64), ("stop_count", int64), ("settle_count", int64),
           ("acquire_count", int64), ("cold", int64), ("searched", int64), ("use_corrected", int64),
           ("fcw_searched", int64), ("cal_failed", int64), ("dco_en", int64), ("bypass", int64),
           ("ref_en", int64)])
class Sequencer:
    def __init__(self):
        self.reset()

    def reset(self):
        self.state = ST_RESET
        self.wait_count = 0
        self.stop_count = 0
        self.settle_count = 0
        self.acquire_count = 0
        self.cold = 0
        self.searched = 0
        self.use_corrected = 0
        self.fcw_searched = 0
        self.cal_failed = 0
        self.dco_en = 0
        self.bypass = 1
        self.ref_en = 0

    def decode(self, enable, preset_start, fcw, settled, bank_limit, saturated):
        """load_preset, acquire, track, engage, fcw_changed and research."""
        state = self.state
        load_preset = int(state == ST_RESET and self.stop_count == 0 and enable == 1 and preset_start == 1)
        acquire = int(state == ST_ACQUIRE)
        track = int(state == ST_TRACK)
        engage = int(acquire == 1 and ((settled == 1 and self.settle_count == ACQUIRE_SETTLE - 1)
                                       or self.acquire_count == ACQUIRE_LIMIT - 1))
        # a preset start counts as a search of its word, and a pull-in that ends clamped searches
        fcw_changed = int(fcw != self.fcw_searched)
        pulled_short = acquire == 1 and self.acquire_count == ACQUIRE_LIMIT - 1 and saturated == 1
        research = int(self.searched == 0 or fcw_changed == 1 or (track == 1 and bank_limit == 1) or pulled_short)
        return load_preset, acquire, track, engage, fcw_changed, research

    def next_state(self, enable, preset_wait, search_medium, search_done, search_failed, load_preset, fcw_changed,
                   research, engage):
        """state_next, wait_next, stop_next, cold_next and search_start."""
        state = self.state
        state_next = state
        wait_next = 0
        stop_next = self.stop_count - 1 if self.stop_count != 0 else 0
        cold_next = 0
        search_start = 0
        stopping = enable == 0 and (state == ST_BAND_SEARCH or state == ST_MEDIUM_SEARCH or state == ST_ACQUIRE
                                    or state == ST_TRACK or state == ST_FAILURE)
        if stopping:
            # the ring keeps running two cycles under bypass so that ckr never stops
            state_next = ST_RESET
            stop_next = 2
        elif state == ST_RESET:
            if load_preset == 1:
                state_next = ST_PRESET_WAIT
            elif self.stop_count == 0 and enable == 1:
                state_next = ST_BAND_SEARCH
                cold_next = 1
        elif state == ST_PRESET_WAIT:
            wait_next = unsigned(self.wait_count + 1, 2)
            if self.wait_count == wait_last(preset_wait):
                state_next = ST_ALIGN
        elif state == ST_ALIGN:
            state_next = ST_ACQUIRE
        elif state == ST_BAND_SEARCH:
            if self.cold == 1:
                # the ring starts under bypass as in a preset start
                wait_next = unsigned(self.wait_count + 1, 2)
                cold_next = int(self.wait_count != 3)
                search_start = int(self.wait_count == 3)
            elif fcw_changed == 1:
                search_start = 1
            elif search_medium == 1:
                state_next = ST_MEDIUM_SEARCH
        elif state == ST_MEDIUM_SEARCH:
            if fcw_changed == 1:
                state_next = ST_BAND_SEARCH
                search_start = 1
            elif search_done == 1:
                state_next = ST_FAILURE if search_failed == 1 else ST_ALIGN
        elif state == ST_ACQUIRE:
            if research == 1:
                state_next = ST_BAND_SEARCH
                search_start = 1
            elif engage == 1:
                state_next = ST_TRACK
        elif state == ST_TRACK:
            if research == 1:
                state_next = ST_BAND_SEARCH
                search_start = 1
        elif state == ST_FAILURE:
            # the codes stay at the nearest band until the control word changes
            if fcw_changed == 1:
                state_next = ST_BAND_SEARCH
                search_start = 1
        else:
            state_next = ST_RESET
        return state_next, wait_next, stop_next, cold_next, search_start

    def outputs(self, enable, preset_start, preset_wait, fcw, settled, search_medium, search_done, search_failed,
                bank_limit, saturated):
        state = self.state
        load_preset, acquire, track, engage, fcw_changed, research = self.decode(
            enable, preset_start, fcw, settled, bank_limit, saturated)
        search_start = self.next_state(enable, preset_wait, search_medium, search_done, search_failed, load_preset,
                                       fcw_changed, research, engage)[4]
        load_duty = int(load_preset == 1 or state == ST_PRESET_WAIT)
        load_seeds = int(state == ST_RESET or state == ST_PRESET_WAIT)
        hold_mid = int(state == ST_RESET)
        align = int(state == ST_ALIGN)
        return (state, load_seeds, hold_mid, load_preset, load_duty, search_start, fcw_changed, align, acquire,
                engage, track, self.cal_failed, self.use_corrected, self.dco_en, self.bypass, self.ref_en)

    def clock(self, enable, preset_start, preset_wait, fcw, settled, search_medium, search_done, search_failed,
              bank_limit, saturated):
        load_preset, acquire, track, engage, fcw_changed, research = self.decode(
            enable, preset_start, fcw, settled, bank_limit, saturated)
        state_next, wait_next, stop_next, cold_next, search_start = self.next_state(
            enable, preset_wait, search_medium, search_done, search_failed, load_preset, fcw_changed, research, engage)

        if acquire == 0:
            self.settle_count = 0
            self.acquire_count = 0
        else:
            self.settle_count = unsigned(self.settle_count + 1, 4) if settled == 1 else 0
            self.acquire_count = unsigned(self.acquire_count + 1, 7)

        # alignment after a band search takes the search's corrected phase, after a preset the count
        if state_next == ST_RESET:
            self.searched = 0
            self.use_corrected = 0
            self.cal_failed = 0
        elif load_preset == 1:
            self.searched = 1
            self.use_corrected = 0
            self.fcw_searched = fcw
            self.cal_failed = 0
        elif search_start == 1:
            self.fcw_searched = fcw
            self.cal_failed = 0
        elif self.state == ST_MEDIUM_SEARCH and search_done == 1:
            self.searched = 1
            self.use_corrected = 1
            self.cal_failed = search_failed

        self.dco_en = int(state_next != ST_RESET or stop_next != 0)
        starting = state_next == ST_PRESET_WAIT and wait_next < 2 and wait_next < wait_last(preset_wait)
        self.bypass = int(state_next == ST_RESET or starting
                          or (state_next == ST_BAND_SEARCH and cold_next == 1 and wait_next < 2))
        self.ref_en = int(state_next != ST_RESET)
        self.state = state_next
        self.wait_count = wait_next
        self.stop_count = stop_next
        self.cold = cold_next
