# Elastic buffer of eight words ran empty

With eight words (`DEPTH_LOG2 = 3`) the logic bench's `walk` case, 80 bursts each stepped by 0.45 UI, ran the buffer empty, and the read side let an idle word in right beside a valid one. Moving the recentring window made eight words pass every case, but with no room left: `walk` went down to a fill of 1 and `fast_lone_idle` up to 5.

The cause is the wait for an idle pair. The buffer may drop or repeat only an idle word whose neighbour is also idle, so it must ride through a whole burst and a lone idle word before it can recentre. The buffer now holds 16 words, and the reader sees a fill of 5 to 9 in the bench's cases, about three words inside either edge of the window.
